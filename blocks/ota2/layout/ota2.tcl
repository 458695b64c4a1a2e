# ota2.tcl: layout of the ota2 two-stage Miller op amp (netlist/ota2.spice).
# Sourced by scripts/mag_build.tcl inside Magic with the top cell loaded and
# `units microns`. All sizes in um, snapped to the 5 nm grid.
#
# Floorplan (x to the right, y up), about 88 x 32 um:
#   RB | MS1 (start-up, 51 um long)                        |    |
#      | VDD rail (M1, nwell merged)                       |    |  CC 30x30 um
#      | P row: MB4 MB3 MP5 | MP1 MP2 (input pair) | MP6   | RZ |  cap_cmim
#      | channel: M3 tracks, one per net                   |    |  (Miller cap and
#      | N row: MS3 MS2 MB1 MB2 (bias) | MN3 MN4 | MN7     |    |   Rz by the output)
#   VSS rail (M1) under everything
# Wiring: M2 columns in the devices, M3 straps across fingers and M3 tracks
# in the channel, M4 verticals between them, M5/TopMetal1 only at the cap.
# Each device has its own guard ring; rings of equal height abut and merge.

namespace eval ota2 {
    variable dev;   # per device: dict of geometry
    variable shapes {}; # {layer net x1 y1 x2 y2} drawn here, for the spacing self-check
    variable W3 0.38;   # M3/M4 wire and pad width: <0.39 keeps the wide-metal rules away
}

proc ota2::snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

# paint one rectangle; remember it for the self-check when a net is given
proc ota2::rect {layer x1 y1 x2 y2 {net ""}} {
    variable shapes
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    box $x1 $y1 $x2 $y2
    paint $layer
    if {$net ne ""} { lappend shapes [list $layer $net $x1 $y1 $x2 $y2] }
}

# ---- devices -------------------------------------------------------------
# MOS from the kit generator. w is the netlist's TOTAL width; the generator
# wants width per finger. viasrc/viadrn 90: shorter M2 columns leave room for
# the gate via next to them (M2.b). Gate contacts stay on both sides (one-sided
# ones break pSD.i/pSD.j); gate 1 or -1 picks the top or bottom bar for the via.
# Bbox formulas are the generator's own:
# finger pitch l+0.38, width nf*pitch+1.02, height w/nf+1.18 (ring centred on
# the bbox edge, so neighbours abut and share it).
proc ota2::mos {name type w l nf x0 y0 {gate 1}} {
    variable dev
    set wf [expr {$w / double($nf)}]
    box [snap $x0] [snap $y0] [snap $x0] [snap $y0]
    magic::gencell sg13g2::$type $name w $wf l $l nf $nf \
        guard 1 conn_gates 1 viagate 0 viasrc 90 viadrn 90
    set p [expr {$l + 0.38}]
    set bw [expr {$nf * $p + 1.02}]; set bh [expr {$wf + 1.18}]
    dict set dev($name) cx [expr {$x0 + $bw / 2.0}]
    dict set dev($name) cy [expr {$y0 + $bh / 2.0}]
    dict set dev($name) p $p
    dict set dev($name) nf $nf
    dict set dev($name) wf $wf
    dict set dev($name) gate $gate
    dict set dev($name) bw $bw
    dict set dev($name) bh $bh
    check_bbox $name $x0 $y0 $bw $bh
}

# rppd (bar 0: no contact bar, CntB.h1) standing vertically; heads at +-(l/2+0.24)
proc ota2::res {name w l x0 y0} {
    variable dev
    box [snap $x0] [snap $y0] [snap $x0] [snap $y0]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    set bw [expr {$w + 1.12}]; set bh [expr {$l + 1.98}]
    dict set dev($name) cx [expr {$x0 + $bw / 2.0}]
    dict set dev($name) cy [expr {$y0 + $bh / 2.0}]
    dict set dev($name) head [expr {$l / 2.0 + 0.24}]
    dict set dev($name) bw $bw
    dict set dev($name) bh $bh
    check_bbox $name $x0 $y0 $bw $bh
}

proc ota2::cap {name w l x0 y0} {
    variable dev
    box [snap $x0] [snap $y0] [snap $x0] [snap $y0]
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    dict set dev($name) x0 $x0
    dict set dev($name) y0 $y0
    dict set dev($name) bw [expr {$w + 1.2}]
}

# the generator's abutment box must be where the formulas say (else the
# pin positions below are wrong)
proc ota2::check_bbox {name x0 y0 bw bh} {
    set fb [cellname property [instance list celldef $name] FIXED_BBOX]
    lassign $fb a b c d
    # the property comes back in the current units (um)
    set gw [expr {$c - $a}]; set gh [expr {$d - $b}]
    if {abs($gw - $bw) > 0.006 || abs($gh - $bh) > 0.006} {
        error "ota2.tcl: $name bbox $gw x $gh, expected $bw x $bh (generator changed?)"
    }
}

# x of finger column i (0..nf); even columns are drains, odd ones sources
proc ota2::col {name i} {
    variable dev
    dict with dev($name) {}
    return [expr {$cx + ($i - $nf / 2.0) * $p}]
}
proc ota2::yrel {name dy} { variable dev; return [expr {[dict get $dev($name) cy] + $dy}] }
# y of the gate contact bar, above (gate 1) or below (gate -1) the fingers
proc ota2::ygate {name} {
    variable dev
    dict with dev($name) {}
    return [yrel $name [expr {$gate * ($wf / 2.0 + 0.22)}]]
}

# ---- vias and wires -------------------------------------------------------
# via box 0.2 (cut 0.19); metal pads 0.38 square (>= min area 0.144, > 0.045 enclosure)
proc ota2::pad {layer x y net} {
    variable W3
    set h [expr {$W3 / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $net
}
proc ota2::via {n x y net} {
    pad metal$n $x $y $net
    pad metal[expr {$n + 1}] $x $y $net
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# stacked vias from metal a up to metal b
proc ota2::stack {x y a b net} { for {set n $a} {$n < $b} {incr n} { via $n $x $y $net } }

proc ota2::h3 {net y x1 x2} {
    variable W3
    set h [expr {$W3 / 2.0}]
    rect metal3 [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}] $net
}
proc ota2::v3 {net x y1 y2} {
    variable W3
    set h [expr {$W3 / 2.0}]
    rect metal3 [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}] $net
}
# M4 vertical with a via3 at each end (M3 below at both ends)
proc ota2::drop {net x y1 y2} {
    variable W3
    set h [expr {$W3 / 2.0}]
    rect metal4 [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}] $net
    via 3 $x $y1 $net
    via 3 $x $y2 $net
}

# ---- device pins ------------------------------------------------------------
# via2 onto one finger's M2 column (M2 grown 0.1 past the via for its enclosure)
proc ota2::colpin {x y net} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    via 2 $x $y $net
}
# M3 strap joining the drain (parity 0) or source (parity 1) columns at height y
proc ota2::strap {name parity y net} {
    variable dev
    set xs {}
    for {set i $parity} {$i <= [dict get $dev($name) nf]} {incr i 2} {
        set x [col $name $i]; colpin $x $y $net; lappend xs $x
    }
    h3 $net $y [lindex $xs 0] [lindex $xs end]
}
# gate: via1 + via2 on the gate contact bar at x (M1 widened 0.05 each side;
# M2 pad 0.5 x 0.3 for its minimum area, clear of the shortened columns)
proc ota2::gatepin {name x net} {
    set y [ygate $name]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    via 2 $x $y $net
    return $y
}
# resistor head: via2 on the generator's M2 head pad
proc ota2::headpin {name side net} {
    variable dev
    set x [dict get $dev($name) cx]
    set y [yrel $name [expr {$side * [dict get $dev($name) head]}]]
    via 2 $x $y $net
    return [list $x $y]
}

# stub x positions for a device: its centre and every ~4 um along it
proc ota2::stubx {name} {
    variable dev
    set cx [dict get $dev($name) cx]; set bw [dict get $dev($name) bw]
    set n [expr {max(1, int($bw / 4.0))}]
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$cx + ($i - ($n - 1) / 2.0) * ($bw - 1.0) / max(1, $n)}] }
    return $xs
}
# M1 stubs 0.2 wide (narrow: no wide-metal region) from a rail to a ring
proc ota2::stubs {xs y1 y2} {
    foreach x $xs { rect metal1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }
}

# pin label with an area, as a numbered port (the order of .subckt ota2)
proc ota2::pinlabel {name idx layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    port make $idx
}

# ---- self-check: spacing of the M3/M4 drawn here between different nets ------
proc ota2::selfcheck {{min 0.21}} {
    variable shapes
    set n [llength $shapes]; set bad 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] la na a1 b1 a2 b2
        if {$la ni {metal3 metal4}} continue
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] lb nb c1 d1 c2 d2
            if {$lb ne $la || $nb eq $na} continue
            set dx [expr {max($c1 - $a2, $a1 - $c2)}]
            set dy [expr {max($d1 - $b2, $b1 - $d2)}]
            if {$dx < $min && $dy < $min} {
                puts "ota2.tcl: $la $na ($a1 $b1 $a2 $b2) too close to $nb ($c1 $d1 $c2 $d2)"
                incr bad
            }
        }
    }
    if {$bad} { error "ota2.tcl: $bad wiring conflicts" }
}

# ---- the cell -------------------------------------------------------------------
proc ota2::build {} {
    variable dev
    # rows
    set x0 4.6;            # left end of the MOS rows (RB sits left of it)
    set yN 1.5;            # N row just above the VSS rail
    set yP 21.32;          # P row; VDD rail and MS1 above it. MS1 sits over RZ
    #                        (top yN+25.98): its nwell ends 0.85 um above RZ's ring
    set rail 1.6;          # VDD rail height between P row and MS1

    # P row, abutted (all 5 um fingers, same height): bias mirror, tail,
    # input pair side by side, output current source; gates at the bottom
    set x $x0
    foreach {n t w l nf} {
        MB4 sg13_hv_pmos 5 0.5 1   MB3 sg13_hv_pmos 5 0.5 1
        MP5 sg13_hv_pmos 15 0.5 3  MP1 sg13_hv_pmos 40 1 8
        MP2 sg13_hv_pmos 40 1 8    MP6 sg13_hv_pmos 50 0.5 10
    } { mos $n $t $w $l $nf $x $yP -1; set x [expr {$x + [dict get $dev($n) bw]}] }
    set xPend $x
    set yV0 [expr {$yP + [dict get $dev(MB4) bh]}]
    set yM [expr {$yV0 + $rail}]
    # N row: bias (MS3 alone, MS2 MB1 MB2 abutted), mirror pair, output device
    mos MS3 sg13_hv_nmos 1 1 1 $x0 $yN
    set x [expr {$x0 + 3.4}]
    foreach {n w nf} {MS2 5 1  MB1 10 2  MB2 40 8} {
        mos $n sg13_hv_nmos $w 1 $nf $x $yN; set x [expr {$x + [dict get $dev($n) bw]}]
    }
    set x [expr {$x + 1.0}]
    foreach n {MN3 MN4} { mos $n sg13_hv_nmos 6 1 1 $x $yN; set x [expr {$x + 2.4}] }
    mos MN7 sg13_hv_nmos 40 1 8 [expr {$x + 1.0}] $yN
    # start-up pull-up, long and thin, above the VDD rail
    mos MS1 sg13_hv_pmos 0.5 50 1 $x0 $yM
    # resistors: RB left, RZ between the amplifier and the cap; cap at the right
    res RB 1 28 0.3 $yN
    res RZ 1 24 [expr {$xPend + 2.0}] $yN
    set xC [expr {$x0 + [dict get $dev(MS1) bw] + 1.0}]
    cap CC 30 30 $xC 0

    # rails: M1 0.25 off the rings, joined to them by narrow stubs. A rail merged
    # into a ring makes the ring "wide" metal, and the gate bar 0.21 inside the
    # ring then breaks M1.e (0.22). nwell filled between P row and MS1 so the
    # two wells merge (no NW spacing notch).
    set gap [expr {0.08 + 0.25}]
    set xR [expr {$xC - 0.5}]
    rect metal1 0 0 $xR [expr {$yN - $gap}] VSS
    set xs {}
    foreach n {RB MS3 MS2 MB1 MB2 MN3 MN4 MN7 RZ} { lappend xs {*}[stubx $n] }
    stubs $xs [expr {$yN - $gap}] $yN
    rect metal1 [expr {$x0 - 0.08}] [expr {$yV0 + $gap}] [expr {$xPend + 0.08}] [expr {$yM - $gap}] VDD
    set xs {}
    foreach n {MB4 MB3 MP5 MP1 MP2 MP6} { lappend xs {*}[stubx $n] }
    stubs $xs $yV0 [expr {$yV0 + $gap}]
    stubs [stubx MS1] [expr {$yM - $gap}] $yM
    rect nwell [expr {$x0 - 0.77}] $yV0 [expr {$xPend + 0.77}] $yM
    set yVSS [expr {($yN - $gap) / 2.0}]
    set yVDD [expr {($yV0 + $yM) / 2.0}]

    # channel tracks (M3), bottom to top
    set t 9.9
    foreach net {nr xs nbn vbp d1 o1 OUT INN INP} { set trk($net) $t; set t [expr {$t + 1.1}] }

    # --- P row ---
    # MB4 (diode) and MB3: gates on one M3 bar with MP5's gate (vbp bus)
    set yg [gatepin MB4 [dict get $dev(MB4) cx] vbp]
    gatepin MB3 [dict get $dev(MB3) cx] vbp
    gatepin MP5 [col MP5 3] vbp
    h3 vbp $yg [col MB4 0] [col MP5 3]
    set y [yrel MB4 0]
    colpin [col MB4 0] $y vbp
    v3 vbp [col MB4 0] $y $yg;               # diode: drain down to the gate bar
    drop vbp [col MB4 0] $y $trk(vbp)
    colpin [col MB4 1] $y VDD
    drop VDD [col MB4 1] $y $yVDD; stack [col MB4 1] $yVDD 1 3 VDD
    colpin [col MB3 0] $y nbn
    drop nbn [col MB3 0] $y $trk(nbn)
    colpin [col MB3 1] $y VDD
    drop VDD [col MB3 1] $y $yVDD; stack [col MB3 1] $yVDD 1 3 VDD
    # tail: MP5 drains, MP1/MP2 sources on one M3 strap (no channel track)
    set yt [yrel MP5 1.25]
    strap MP5 0 $yt tail
    strap MP1 1 $yt tail
    strap MP2 1 $yt tail
    h3 tail $yt [col MP5 0] [col MP2 7]
    set ys [yrel MP5 -1.25]
    strap MP5 1 $ys VDD
    drop VDD [col MP5 1] $ys $yVDD; stack [col MP5 1] $yVDD 1 3 VDD
    # input pair: drains on the low strap, gates to the top tracks, mirrored drops
    foreach {n d gn dc gc} {MP1 d1 INN 5 3  MP2 o1 INP 3 5} {
        set yd [yrel $n -1.25]
        strap $n 0 $yd $d
        drop $d [col $n $dc] $yd $trk($d)
        drop $gn [col $n $gc] [gatepin $n [col $n $gc] $gn] $trk($gn)
    }
    # MP6 output current source
    set yd [yrel MP6 -1.25]
    strap MP6 0 $yd OUT
    drop OUT [col MP6 6] $yd $trk(OUT)
    drop OUT [col MP6 8] $yd $trk(OUT)
    set ys [yrel MP6 1.25]
    strap MP6 1 $ys VDD
    foreach c {3 9} { drop VDD [col MP6 $c] $ys $yVDD; stack [col MP6 $c] $yVDD 1 3 VDD }
    drop vbp [col MP6 1] [gatepin MP6 [col MP6 1] vbp] $trk(vbp)

    # --- MS1: drain and source jog on M3 to free columns, gate straight to VSS ---
    set y [yrel MS1 0]
    colpin [col MS1 0] $y xs
    set xj [expr {[col MP5 1] + 1.2}]
    h3 xs $y [col MS1 0] $xj
    drop xs $xj $y $trk(xs)
    colpin [col MS1 1] $y VDD
    set xj [expr {[col MP6 9] + 1.0}]
    h3 VDD $y $xj [col MS1 1]
    drop VDD $xj $y $yVDD; stack $xj $yVDD 1 3 VDD
    set xg [expr {[dict get $dev(MB2) cx] + [dict get $dev(MB2) bw] / 2.0 + 0.5}]
    drop VSS $xg [gatepin MS1 $xg VSS] $yVSS; stack $xg $yVSS 1 3 VSS

    # --- N row ---
    # MS3: drain to vbp, gate to xs, source to VSS
    set y [yrel MS3 0]
    colpin [col MS3 0] $y vbp
    drop vbp [col MS3 0] $y $trk(vbp)
    drop xs [dict get $dev(MS3) cx] [gatepin MS3 [dict get $dev(MS3) cx] xs] $trk(xs)
    colpin [col MS3 1] $y VSS
    drop VSS [col MS3 1] $y $yVSS; stack [col MS3 1] $yVSS 1 3 VSS
    # nbn bus: gates of MS2, MB1 (diode), MB2 on one M3 bar
    set yg [gatepin MS2 [dict get $dev(MS2) cx] nbn]
    gatepin MB1 [col MB1 1] nbn
    gatepin MB2 [col MB2 1] nbn
    h3 nbn $yg [dict get $dev(MS2) cx] [col MB2 1]
    set yd [yrel MB1 1.25]
    strap MB1 0 $yd nbn
    v3 nbn [col MB1 2] $yd $yg;              # diode
    drop nbn [col MB1 2] $yg $trk(nbn)
    set y [yrel MS2 1.25]
    colpin [col MS2 0] $y xs
    drop xs [col MS2 0] $y $trk(xs)
    set ys [yrel MS2 -1.25]
    colpin [col MS2 1] $ys VSS
    colpin [col MB1 1] $ys VSS
    h3 VSS $ys [col MS2 1] [col MB1 1]
    foreach x [list [col MS2 1] [col MB1 1]] { drop VSS $x $ys $yVSS; stack $x $yVSS 1 3 VSS }
    # MB2: drain to vbp, source to nr (RB)
    set yd [yrel MB2 1.25]
    strap MB2 0 $yd vbp
    drop vbp [col MB2 4] $yd $trk(vbp)
    set ys [yrel MB2 -1.25]
    strap MB2 1 $ys nr
    drop nr [col MB2 7] $ys $trk(nr)
    # MN3 (diode) / MN4 mirror: gates on one bar
    set yg [gatepin MN3 [dict get $dev(MN3) cx] d1]
    gatepin MN4 [dict get $dev(MN4) cx] d1
    h3 d1 $yg [dict get $dev(MN3) cx] [dict get $dev(MN4) cx]
    set y [yrel MN3 0]
    colpin [col MN3 0] $y d1
    v3 d1 [col MN3 0] $y $yg
    h3 d1 $yg [col MN3 0] [dict get $dev(MN3) cx]
    set xd1 [expr {[dict get $dev(MN3) cx] + 0.6}];    # clear of MN4's drain drop
    drop d1 $xd1 $yg $trk(d1)
    colpin [col MN4 0] $y o1
    drop o1 [col MN4 0] $y $trk(o1)
    foreach n {MN3 MN4} {
        colpin [col $n 1] $y VSS
        drop VSS [col $n 1] $y $yVSS; stack [col $n 1] $yVSS 1 3 VSS
    }
    # MN7 output device
    set yd [yrel MN7 1.25]
    strap MN7 0 $yd OUT
    drop OUT [col MP6 6] $yd $trk(OUT);      # in line with MP6's drain drop
    drop o1 [col MN7 1] [gatepin MN7 [col MN7 1] o1] $trk(o1)
    set ys [yrel MN7 -1.25]
    strap MN7 1 $ys VSS
    foreach c {3 5 7} { drop VSS [col MN7 $c] $ys $yVSS; stack [col MN7 $c] $yVSS 1 3 VSS }

    # --- resistors ---
    # RB: top head to nr, bottom head to its own ring and the VSS rail in M1
    lassign [headpin RB 1 nr] x y
    drop nr $x $y $trk(nr)
    set cy [dict get $dev(RB) cy]; set hd [dict get $dev(RB) head]
    rect metal1 [expr {$x - 0.3}] [expr {$cy - [dict get $dev(RB) bh] / 2.0}] [expr {$x + 0.3}] [expr {$cy - $hd}] VSS
    # RZ: top head to o1, bottom head to the cap top plate
    lassign [headpin RZ 1 o1] x y
    drop o1 $x $y $trk(o1)
    lassign [headpin RZ -1 cz] xz yz

    # --- Miller cap: TopMetal1 (p, cz) tab to a via stack, Metal5 (m, OUT) tab ---
    set xs [expr {$xz + 3.0}]
    h3 cz $yz $xz $xs
    stack $xs $yz 3 5 cz
    rect metal5 [expr {$xs - 0.5}] [expr {$yz - 0.5}] [expr {$xs + 0.5}] [expr {$yz + 0.5}] cz
    rect via5 [expr {$xs - 0.31}] [expr {$yz - 0.31}] [expr {$xs + 0.31}] [expr {$yz + 0.31}]
    rect metal6 [expr {$xs - 0.85}] [expr {$yz - 0.85}] [expr {$xC + 2.0}] [expr {$yz + 0.85}] cz
    set yo $trk(OUT)
    stack $xs $yo 3 5 OUT
    rect metal5 [expr {$xs - 0.3}] [expr {$yo - 0.3}] [expr {$xC + 0.6}] [expr {$yo + 0.3}] OUT

    # --- channel tracks: span each net's drops ---
    h3 nr $trk(nr) [dict get $dev(RB) cx] [col MB2 7]
    h3 xs $trk(xs) [dict get $dev(MS3) cx] [expr {[col MP5 1] + 1.2}]
    h3 nbn $trk(nbn) [col MB3 0] [col MB1 2]
    h3 vbp $trk(vbp) [col MB4 0] [col MP6 1]
    h3 d1 $trk(d1) [col MP1 5] $xd1
    h3 o1 $trk(o1) [col MP2 3] [dict get $dev(RZ) cx]
    h3 OUT $trk(OUT) [col MP6 6] $xs
    h3 INN $trk(INN) 0.2 [col MP1 3]
    h3 INP $trk(INP) 0.2 [col MP2 5]

    # --- pins, in the order of .subckt ota2 VDD VSS INP INN OUT ---
    pinlabel VDD 1 metal1 [expr {$x0 + 0.5}] [expr {$yV0 + $gap + 0.2}] [expr {$x0 + 1.5}] [expr {$yM - $gap - 0.2}]
    pinlabel VSS 2 metal1 0.5 0.2 1.5 [expr {$yN - $gap - 0.2}]
    pinlabel INP 3 metal3 0.2 [expr {$trk(INP) - 0.15}] 0.8 [expr {$trk(INP) + 0.15}]
    pinlabel INN 4 metal3 0.2 [expr {$trk(INN) - 0.15}] 0.8 [expr {$trk(INN) + 0.15}]
    pinlabel OUT 5 metal3 [expr {$xs - 0.8}] [expr {$yo - 0.15}] [expr {$xs - 0.4}] [expr {$yo + 0.15}]

    selfcheck
}

ota2::build
