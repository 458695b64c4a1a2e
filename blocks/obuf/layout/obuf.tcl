# obuf.tcl: layout of the OPRAIL class-AB buffer obuf (netlist/obuf.spice, 61 devices
# with the dummies). Sourced by scripts/mag_build.tcl inside Magic (kit magicrc,
# `units microns`), with the empty top cell obuf loaded. All sizes in um on the 5 nm grid.
#
# Device sizes and nets are read from the netlist (w total, l, ng per device):
# the layout follows size.tcl; LVS is the proof.
#
# Floorplan (x right, y up), 271.1 x 79.6 um:
#
#   VDD rail (Metal5, 3.85 um) ..........................................................
#   RPC RPC RB RNC RNC XCDP | PB    | PIN (XMP1/2)   | PS (XMP7/8 row ABBA, | PA | PO   | RDA RDB fp2 fn2 XCDA | XCMA
#   (rppd, standing)        |P bias | 2 rows ABBA /  |  XMP9/10 row ABBA)   |    | XMPO | (rppd) stacks 12x12 | 30x30
#                           |       | BAAB           | XS (XMS1 0.5/50)     |    |      |             OUT bar |
#         ~~~~ channel: A on top; Metal3 tracks packed left-edge; B; OUT wide ~~~~~~~~~~~~~~~~~~~~~~~~~~~~ |
#                    XCDN   | NB    | NIN (XMN1/2)   | NS (XMN9/10 row,     | NA | NO   |                XCDB | XCMB
#                           |N bias | 2 rows         |  XMN7/8 2 rows)      |    | XMNO |               12x12 | 30x30
#   VSS rail (Metal5, 3.85 um) ..........................................................
#
# Compensation: cascoded Miller, XCMA from OUT to the fold node fp2, XCMB to
# fn2 (top plates on TopMetal1, tabs from stacks at the ends of the fp2/fn2
# tracks; bottom plates on OUT's Metal5 bar); the damping RCs XRDA-XCDA (A)
# and XRDB-XCDB (B) beside them.
#
# Parasitics of the output gates A, B (high impedance: their wiring capacitance
# costs phase margin, 0.04 deg/fF at ff -40 C, twice that when it couples into
# nlt/nlb) and of the fold nodes: A and B have channel rows of their own, an
# empty row from the rest (A on top, next to the P tier its spines come from,
# B at the bottom); the fold nodes keep the rows beside them free; spines keep
# 1.5 um from other nets (A, B 2.5 um) where there is room; the output devices'
# rings stand 1 um off their gate bars and have gate contacts on the bus row
# only; in the class-AB rows the bias diodes stand between the floating pair's
# halves.
#
# Devices: kit generator units (gencell, guard 0), one per finger group, placed
# on a pitch measured from the generated unit; each block has its own guard ring
# (N+ tied to VDD around PMOS, P+ tied to VSS around NMOS), drawn here. Matched
# pairs are common-centroid (ABBA rows; two rows mirrored A<->B) with a dummy
# finger at each row end; dummies have gate, drain, source and bulk on the
# block's rail. Both LVS tools keep them, so the netlist must list them: the
# script writes the lines (dummies.spice, see dummy_lines).
#
# Wiring layers: Metal1 in the devices and rings; Metal2 finger columns (from
# the generator) and gate buses on the gate-contact rows; Metal3 straps across
# the fingers of a row and tracks in the channel; Metal4 vertical spines from
# straps and buses to the tracks; Metal5 rails and cap plates; TopMetal1 only
# at the caps. Every shape drawn here is checked against everything else on its
# layer while it is placed (spacing by net, wide-metal rule), so the allocator
# picks strap levels and spine positions that are clean by construction.
#
# Load current (OUT, VDD, VSS of XMPO/XMNO): see `Iload` below. Those paths are
# drawn WIDE on Metal3..Metal5 and checked on the GDS by scripts/metal_width.tcl.

namespace eval obuf {
    variable here [file dirname [file normalize [info script]]]
    variable grid 0.005
    # load current design figure: 2 mA peak into 2 kOhm plus the slew current of
    # 20 pF at the measured ~5.5 V/us (0.11 mA): 2.2 mA. Process spec (SG13G2_os_
    # process_spec.pdf, 2.15): JMAX Metal2..Metal5 = 2 mA/um (w > 0.3 um), Metal1
    # 1 mA/um, Via 0.4 mA each, TopMetal1 15 mA/um. Wide wires: 1.2 um (>= 1.1 um).
    variable Iload 2.2
    variable WW 1.2
    variable W3 0.38;   # narrow M3/M4 wire and pad width (< 0.39: no wide-metal rule)
    if {$WW < $Iload / 2.0} { error "obuf.tcl: wide wires $WW um < [expr {$Iload / 2.0}] um for $Iload mA" }
    variable shapes {}; # planned rects {layer net x1 y1 x2 y2 tier}
    variable cells {};  # planned gencells {kind inst params x y tier}
    variable labels {}; # pins {name idx layer x1 y1 x2 y2 tier}
    # the layout's own port order (each pin label's index): the benches and any
    # parent instantiate obuf by position, and LVS holds the netlist's .subckt
    # line to this order, so it is not read from the netlist
    variable portorder {VDD VSS INP INN OUT}
    variable dev;       # device name -> dict from the netlist
    variable unit;      # unit inst -> dict
    variable blk;       # block name -> dict
    variable occ;       # spatial index: occ(layer,ix,iy) -> ids
    variable shp;       # shp(id) -> {layer net x1 y1 x2 y2 tier}
    variable nshp 0
    variable B 4.0;     # bucket size of the spatial index (um)
    variable spines {}; # {net x ytop ybot w tier group-ys}
    variable measured;  # unit def -> measured bbox
}

proc obuf::snap {v} { variable grid; return [format %.3f [expr {round($v / $grid) * $grid}]] }
proc obuf::fail {msg} { error "obuf.tcl: $msg" }

# ---- netlist: sizes and nets of every device ------------------------------
proc obuf::si {v} {
    if {[regexp {^([-0-9.eE+]+)u$} $v -> n]} { return $n }
    return $v
}
proc obuf::read_netlist {} {
    variable here; variable dev; variable pins
    set fn [file join $here .. netlist obuf.spice]
    set f [open $fn]; set t [read $f]; close $f
    foreach l [split $t \n] {
        if {[regexp {^\.subckt\s+obuf\s+(.*)$} $l -> p]} { set pins [regexp -all -inline {\S+} $p]; continue }
        if {![regexp -nocase {^x(\S+)\s+(.*)$} $l -> name rest]} continue
        set name X$name
        set words [regexp -all -inline {\S+} $rest]
        set k [lsearch -regexp $words {=}]
        set model [lindex $words [expr {$k - 1}]]
        set nodes [lrange $words 0 [expr {$k - 2}]]
        set d [dict create model $model nodes $nodes]
        foreach kv [lrange $words $k end] { lassign [split $kv =] a b; dict set d $a [si $b] }
        switch -glob $model {
            sg13_hv_nmos - sg13_hv_pmos {
                lassign $nodes dd gg ss bb
                dict set d type [expr {$model eq "sg13_hv_nmos" ? "n" : "p"}]
                dict set d D $dd; dict set d G $gg; dict set d S $ss; dict set d B $bb
                dict set d wf [expr {[dict get $d w] / double([dict get $d ng])}]
            }
        }
        set dev($name) $d
    }
    if {![info exists pins] || [array size dev] == 0} { fail "no subckt obuf in $fn" }
    variable portorder
    if {[lsort $pins] ne [lsort $portorder]} { fail "the netlist's pins {$pins} are not the layout's {$portorder}" }
}

# ---- spatial index and the shapes drawn here -------------------------------
proc obuf::spacing {layer a b} {
    # a, b: {x1 y1 x2 y2}; width = smaller side
    set wa [expr {min([lindex $a 2] - [lindex $a 0], [lindex $a 3] - [lindex $a 1])}]
    set wb [expr {min([lindex $b 2] - [lindex $b 0], [lindex $b 3] - [lindex $b 1])}]
    set w [expr {max($wa, $wb)}]
    switch -glob $layer {
        metal1 { return [expr {$w > 0.301 ? 0.22 : 0.18}] }
        metal6 { return 1.64 }
        metal* { return [expr {$w > 9.9 ? 0.6 : ($w > 0.391 ? 0.24 : 0.21)}] }
        via5   { return 0.42 }
        via*   { return 0.22 }
        default { return 0 }
    }
}
proc obuf::dist {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}
proc obuf::near {layer x1 y1 x2 y2 m} {
    variable occ; variable B
    set ids {}
    for {set i [expr {int(floor(($x1 - $m) / $B))}]} {$i <= int(floor(($x2 + $m) / $B))} {incr i} {
        for {set j [expr {int(floor(($y1 - $m) / $B))}]} {$j <= int(floor(($y2 + $m) / $B))} {incr j} {
            if {[info exists occ($layer,$i,$j)]} { lappend ids {*}$occ($layer,$i,$j) }
        }
    }
    return [lsort -unique -integer $ids]
}
# 1 when a rect of net on layer keeps its spacing to every other shape: other
# nets at the spacing rule, own net touching or at the spacing (no notch)
proc obuf::free {layer net x1 y1 x2 y2 {why ""}} {
    variable shp
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    set r [list $x1 $y1 $x2 $y2]
    foreach id [near $layer $x1 $y1 $x2 $y2 1.7] {
        lassign $shp($id) la na a1 b1 a2 b2
        set o [list $a1 $b1 $a2 $b2]
        set d [dist $r $o]
        set s [spacing $layer $r $o]
        if {$na eq $net && $net ne ""} {
            if {$d < 1e-6 || $d >= $s - 1e-6} continue
        } elseif {$d >= $s - 1e-6} continue
        if {$why ne ""} { upvar $why w; set w "$layer $net {$r} vs $na {$o} d=$d" }
        return 0
    }
    return 1
}
# distance from a rect to the nearest shape of another net on layer, at most cap
proc obuf::clearance {layer net x1 y1 x2 y2 cap} {
    variable shp
    set r [list $x1 $y1 $x2 $y2]
    set best $cap
    foreach id [near $layer $x1 $y1 $x2 $y2 $cap] {
        lassign $shp($id) la na a1 b1 a2 b2
        if {$na eq $net} continue
        set best [expr {min($best, [dist $r [list $a1 $b1 $a2 $b2]])}]
    }
    return [format %.2f $best]
}
# register a shape (tier: P shapes move with the P tier, X stay put); draw=0
# registers a generator's internal shape without painting it
proc obuf::rect {layer x1 y1 x2 y2 net {tier X} {draw 1}} {
    variable shapes; variable occ; variable shp; variable nshp; variable B
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    set id [incr nshp]
    set shp($id) [list $layer $net $x1 $y1 $x2 $y2 $tier]
    for {set i [expr {int(floor($x1 / $B))}]} {$i <= int(floor($x2 / $B))} {incr i} {
        for {set j [expr {int(floor($y1 / $B))}]} {$j <= int(floor($y2 / $B))} {incr j} {
            lappend occ($layer,$i,$j) $id
        }
    }
    if {$draw} { lappend shapes [list $layer $net $x1 $y1 $x2 $y2 $tier] }
    return $id
}
# a checked rect: error with the conflict when it is not free
proc obuf::crect {layer x1 y1 x2 y2 net {tier X}} {
    if {![free $layer $net $x1 $y1 $x2 $y2 why]} { fail "conflict: $why" }
    rect $layer $x1 $y1 $x2 $y2 $net $tier
}
# square pad centred on x y
proc obuf::pad {layer x y net {w 0.38} {tier X}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $net $tier
}
# via n (0.2 box) with 0.38 pads on metal n and n+1; pads of metal1 are 0.3 x 0.3
proc obuf::via {n x y net {tier X}} {
    pad metal$n $x $y $net [expr {$n == 1 ? 0.3 : 0.38}] $tier
    pad metal[expr {$n + 1}] $x $y $net 0.38 $tier
    pad via$n $x $y $net 0.2 $tier
}
# wide via between metal n and n+1 on a w x h area (cut array made by Magic)
proc obuf::wvia {n x1 y1 x2 y2 net {tier X}} {
    rect metal$n $x1 $y1 $x2 $y2 $net $tier
    rect metal[expr {$n + 1}] $x1 $y1 $x2 $y2 $net $tier
    rect via$n $x1 $y1 $x2 $y2 $net $tier
}
# ---- device units (kit generator, guard 0) -----------------------------------
# Geometry of a generated unit (checked against the measured cell in measure):
# finger pitch p = l + 0.38; diffusion nf*p + 0.30 wide; column i (0..nf) at
# x0 + 0.15 + i*p (even: source, odd: drain, so two-finger units share their
# drain); gate contacts 0.22 above and below the diffusion; poly 0.15 beyond
# them; PMOS nwell 0.62 around the diffusion.
proc obuf::cov {wf} {
    # Metal2 column coverage: keeps the column end 0.25 clear of a 0.2 um gate bus
    set c [expr {int(100.0 * ($wf - 0.35) / ($wf - 0.15))}]
    return [expr {max(10, min(90, $c))}]
}
# gs: gate contacts on both rows (both) or only on the bus row (top, bottom);
# without a contact the poly ends 0.18 beyond the diffusion (the NMOS cell is
# 0.19 shorter there; the PMOS cell keeps its nwell margin)
proc obuf::unit_geom {type wf l nf {gs both}} {
    set p [expr {$l + 0.38}]
    set c [cov $wf]
    set hc [expr {max(0.1, $c / 100.0 * ($wf - 0.15) / 2.0) + 0.045}]
    set wd [expr {$nf * $p + 0.30}]
    if {$type eq "p"} {
        set bw [expr {$wd + 1.24}]; set bh [expr {$wf + 1.24}]; set mx 0.62; set my 0.62
    } else {
        set bw $wd; set bh [expr {$wf + 0.74}]; set mx 0; set my 0.37
        if {$gs eq "top"} { set bh [expr {$wf + 0.55}]; set my 0.18 }
        if {$gs eq "bottom"} { set bh [expr {$wf + 0.55}] }
    }
    return [dict create p $p cov $c hc $hc wd $wd bw $bw bh $bh mx $mx my $my]
}
proc obuf::gparams {type wf l nf {gs both}} {
    set c [cov $wf]
    set tb [dict get {both {1 1} top {1 0} bottom {0 1}} $gs]
    return [list w [snap $wf] l $l nf $nf guard 0 conn_gates 1 viagate 0 viasrc $c viadrn $c doports 0 \
        topc [lindex $tb 0] botc [lindex $tb 1]]
}
proc obuf::model {type} { return [expr {$type eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}] }

# measure each distinct unit once in a scratch cell: the generated bbox must be
# the one unit_geom predicts (else the pitch and pin positions below are wrong)
proc obuf::measure {type wf l nf {gs both}} {
    variable measured
    set key [list $type [snap $wf] $l $nf $gs]
    if {[info exists measured($key)]} { return }
    # a probe instance far away in the (still empty) top cell, deleted again
    box -500 -500 -500 -500
    magic::gencell sg13g2::[model $type] probe {*}[gparams $type $wf $l $nf $gs]
    select cell probe
    lassign [box values] x1 y1 x2 y2
    set g [unit_geom $type $wf $l $nf $gs]
    set gw [expr {$x2 - $x1}]; set gh [expr {$y2 - $y1}]
    if {abs($gw - [dict get $g bw]) > 0.011 || abs($gh - [dict get $g bh]) > 0.011} {
        fail "unit $key measured $gw x $gh, expected [dict get $g bw] x [dict get $g bh] (generator changed?)"
    }
    set measured($key) [list $gw $gh]
    delete
}

# a unit: dev (or DUM) with nf fingers, diffusion left edge x0, diffusion top yt
# nets: column nets from the device (even S, odd D), gate net; dummies all on rail
proc obuf::unit_make {inst devname type wf l nf x0 yt side rail tier} {
    variable unit; variable dev; variable cells; variable onegate
    # the output devices: gate contacts on the bus row only (their gates are
    # the output gates A, B: the other row's poly and Metal1 bar over the well
    # added ~1 fF a unit)
    set gs [expr {$devname in $onegate ? $side : "both"}]
    measure $type $wf $l $nf $gs
    set g [unit_geom $type $wf $l $nf $gs]
    dict with g {}
    if {$devname eq "DUM"} {
        set sn $rail; set dn $rail; set gn $rail
    } else {
        set sn [dict get $dev($devname) S]; set dn [dict get $dev($devname) D]; set gn [dict get $dev($devname) G]
    }
    set cols {}; set cnet {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {$x0 + 0.15 + $i * $p}]
        lappend cnet [expr {$i % 2 ? $dn : $sn}]
    }
    set cy [expr {$yt - $wf / 2.0}]
    set u [dict create dev $devname type $type wf $wf l $l nf $nf x0 $x0 yt $yt p $p hc $hc wd $wd \
        cols $cols cnet $cnet cy $cy gt [expr {$yt + 0.22}] gb [expr {$yt - $wf - 0.22}] \
        ptop [expr {$yt + 0.37}] pbot [expr {$yt - $wf - 0.37}] gnet $gn side $side \
        fx [expr {$x0 + 0.15 + $p / 2.0}] tier $tier gs $gs]
    set unit($inst) $u
    lappend cells [list mos $inst [list [model $type] [gparams $type $wf $l $nf $gs]] \
        [expr {$x0 - $mx}] [expr {$yt - $wf - $my}] $tier]
    # the generator's own metal, for the spacing checks of what is drawn here
    foreach x $cols n $cnet {
        rect metal2 [expr {$x - 0.1}] [expr {$cy - $hc}] [expr {$x + 0.1}] [expr {$cy + $hc}] $n $tier 0
        rect metal1 [expr {$x - 0.15}] [expr {$yt - $wf + 0.07}] [expr {$x + 0.15}] [expr {$yt - 0.07}] $n $tier 0
    }
    foreach gy [list [dict get $u gt] [dict get $u gb]] s {top bottom} {
        if {$gs ne "both" && $gs ne $s} continue
        rect metal1 [lindex $cols 0] [expr {$gy - 0.08}] [lindex $cols end] [expr {$gy + 0.08}] $gn $tier 0
    }
    return $inst
}

# ---- guard ring (the kit's ring geometry: 0.30 tap strip, 0.16 contact strip
# stopping 0.31 short of the corners, 0.16 Metal1 all round; PMOS nwell 0.62
# beyond the strip). x1 y1 x2 y2: ring centre line.
proc obuf::ring {type x1 y1 x2 y2 tier} {
    set net [expr {$type eq "p" ? "VDD" : "VSS"}]
    set d [expr {$type eq "p" ? "hvnsubdiff" : "hvpsubdiff"}]
    set c [expr {$type eq "p" ? "hvnsubdiffcont" : "hvpsubdiffcont"}]
    # tap strips, 0.32 wide (0.02 more on the outside than the kit's 0.30): the
    # strip's own ThickGateOx (0.27 each side) is then 0.86, TGO.f, where no
    # device's oxide merges with it
    set i 0.15; set o 0.17
    rect $d [expr {$x1 - $o}] [expr {$y2 - $i}] [expr {$x2 + $o}] [expr {$y2 + $o}] $net $tier
    rect $d [expr {$x1 - $o}] [expr {$y1 - $o}] [expr {$x2 + $o}] [expr {$y1 + $i}] $net $tier
    rect $d [expr {$x1 - $o}] [expr {$y1 - $o}] [expr {$x1 + $i}] [expr {$y2 + $o}] $net $tier
    rect $d [expr {$x2 - $i}] [expr {$y1 - $o}] [expr {$x2 + $o}] [expr {$y2 + $o}] $net $tier
    # contact strips
    rect $c [expr {$x1 + 0.31}] [expr {$y2 - 0.08}] [expr {$x2 - 0.31}] [expr {$y2 + 0.08}] $net $tier
    rect $c [expr {$x1 + 0.31}] [expr {$y1 - 0.08}] [expr {$x2 - 0.31}] [expr {$y1 + 0.08}] $net $tier
    rect $c [expr {$x1 - 0.08}] [expr {$y1 + 0.31}] [expr {$x1 + 0.08}] [expr {$y2 - 0.31}] $net $tier
    rect $c [expr {$x2 - 0.08}] [expr {$y1 + 0.31}] [expr {$x2 + 0.08}] [expr {$y2 - 0.31}] $net $tier
    # metal1 all round
    rect metal1 [expr {$x1 - 0.08}] [expr {$y2 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}] $net $tier
    rect metal1 [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y1 + 0.08}] $net $tier
    rect metal1 [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x1 + 0.08}] [expr {$y2 + 0.08}] $net $tier
    rect metal1 [expr {$x2 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}] $net $tier
    if {$type eq "p"} {
        rect nwell [expr {$x1 - 0.79}] [expr {$y1 - 0.79}] [expr {$x2 + 0.79}] [expr {$y2 + 0.79}] VDD $tier
    }
}

# ---- blocks: rows of units inside one ring ---------------------------------------
# row spec: list of unit specs {dev nf side}; dev DUM: {DUM nf side wf l}
# (dummies take the width and length of their row's matched device)
variable obuf::GU 0.30;   # gap between unit diffusions in a row
variable obuf::GR 0.40;   # gap between the poly of two rows
variable obuf::RX 0.36;   # ring centre line to the outermost diffusion (as the kit's ring)
variable obuf::RY 0.22;   # ring centre line to the outermost poly
# ... except around the output devices: their gate bars (the output gates A,
# B) run along the whole row; at 0.22 they were 0.21 from the ring's Metal1
# (the rail) over the row's length, several fF on A and B
variable obuf::RYX {PO 1.0 NO 1.0}
proc obuf::ryof {name} {
    variable RY; variable RYX
    return [expr {[dict exists $RYX $name] ? [dict get $RYX $name] : $RY}]
}

proc obuf::uspec {s} {
    variable dev
    lassign $s d nf side wf l
    if {$d ne "DUM"} { set wf [dict get $dev($d) wf]; set l [dict get $dev($d) l] }
    return [list $d $nf $side $wf $l]
}
proc obuf::row_dims {type row} {
    variable GU
    set w 0; set h 0
    foreach s $row {
        lassign [uspec $s] d nf side wf l
        set g [unit_geom $type $wf $l $nf]
        set w [expr {$w + [dict get $g wd] + $GU}]
        set h [expr {max($h, $wf + 0.74)}]
    }
    return [list [expr {$w - $GU}] $h]
}
# width and height between ring centre lines
proc obuf::block_dims {type rows {name ""}} {
    variable GR; variable RX
    set RY [ryof $name]
    set W 0; set H 0
    foreach r $rows { lassign [row_dims $type $r] w h; set W [expr {max($W, $w)}]; set H [expr {$H + $h + $GR}] }
    return [list [expr {$W + 2 * $RX}] [expr {$H - $GR + 2 * $RY}]]
}
# place block name at ring centre line x (left) and y (top); rows left-aligned
proc obuf::block {name type rows xl ytop tier} {
    variable blk; variable GU; variable GR; variable RX
    set RY [ryof $name]
    lassign [block_dims $type $rows $name] W H
    set rail [expr {$type eq "p" ? "VDD" : "VSS"}]
    set ptop [expr {$ytop - $RY}]
    set units {}; set rowunits {}
    set k 0
    foreach r $rows {
        lassign [row_dims $type $r] rw rh
        set yt [expr {$ptop - 0.37}]
        # rows centred in the block width
        set x [expr {$xl + $RX + ($W - 2 * $RX - $rw) / 2.0}]
        set ru {}
        set i 0
        foreach s $r {
            lassign [uspec $s] d nf side wf l
            set inst [format "%s_%s_%d_%d" $name [expr {$d eq "DUM" ? "dum" : $d}] $k $i]
            unit_make $inst $d $type $wf $l $nf [snap $x] [snap $yt] $side $rail $tier
            lappend ru $inst
            set x [expr {$x + [dict get [unit_geom $type $wf $l $nf] wd] + $GU}]
            incr i
        }
        lappend rowunits $ru
        lappend units {*}$ru
        set ptop [expr {$ptop - $rh - $GR}]
        incr k
    }
    set x2 [expr {$xl + $W}]; set y1 [expr {$ytop - $H}]
    ring $type $xl $y1 $x2 $ytop $tier
    set blk($name) [dict create type $type rows $rowunits units $units x1 $xl x2 $x2 y1 $y1 y2 $ytop rail $rail tier $tier]
    foreach u $units { dummy_tie $u $name }
    return $name
}

# dummy: outer column to the ring by a Metal1 bridge, both columns joined in
# Metal2, gate bar joined to the outer column in Metal1 (all on the rail)
proc obuf::dummy_tie {inst bname} {
    variable unit; variable blk
    set u $unit($inst)
    if {[dict get $u dev] ne "DUM"} return
    dict with u {}
    set b $blk($bname)
    set rail [dict get $b rail]
    set c0 [lindex $cols 0]; set c1 [lindex $cols end]
    # which side faces the ring
    if {abs($c0 - [dict get $b x1]) < abs($c1 - [dict get $b x2])} {
        set xr [dict get $b x1]; set co $c0
    } else {
        set xr [dict get $b x2]; set co $c1
    }
    crect metal1 [expr {min($xr, $co)}] [expr {$cy - 0.5}] [expr {max($xr, $co)}] [expr {$cy + 0.5}] $rail $tier
    crect metal2 [expr {$c0 - 0.1}] [expr {$cy - 0.1}] [expr {$c1 + 0.1}] [expr {$cy + 0.1}] $rail $tier
    foreach gy [list $gt $gb] s {1 -1} {
        set ya [expr {$yt - ($s > 0 ? 0.07 : $wf - 0.07)}]
        crect metal1 [expr {$co - 0.15}] [expr {min($ya, $gy)}] [expr {$co + 0.15}] [expr {max($ya, $gy)}] $rail $tier
    }
}

# ---- in-row wiring: gate buses (Metal2 on the gate-contact rows) -----------------
# one bus per (row, side, net) over its units; via1 on the first finger's gate
# contact of each unit (Metal1 widened for the via); the bus is 0.2 um tall
variable obuf::groups {};  # {block net kind y xa xb wide tier}; kind strap|bus

proc obuf::buses {bname} {
    variable blk; variable unit; variable groups
    set b $blk($bname)
    set tier [dict get $b tier]
    foreach ru [dict get $b rows] {
        set runs [dict create]
        foreach inst $ru {
            set u $unit($inst)
            if {[dict get $u dev] eq "DUM"} continue
            set side [dict get $u side]
            set gy [dict get $u [expr {$side eq "top" ? "gt" : "gb"}]]
            dict lappend runs [list $side [dict get $u gnet] $gy] [dict get $u fx]
        }
        set spans {}
        dict for {k xs} $runs {
            lassign $k side net gy
            set xa [tcl::mathfunc::min {*}$xs]; set xb [tcl::mathfunc::max {*}$xs]
            # minimum Metal2 area 0.144 um2 at 0.2 um: 0.75 um long at least
            set ext [expr {max(0.15, (0.75 - ($xb - $xa)) / 2.0)}]
            foreach s $spans {
                lassign $s s2 y2 a2 b2
                if {$s2 eq $side && abs($y2 - $gy) < 0.5 && $xa - $ext < $b2 + 0.6 && $xb + $ext > $a2 - 0.6} {
                    fail "$bname: gate buses overlap on the $side row ($net)"
                }
            }
            lappend spans [list $side $gy [expr {$xa - $ext}] [expr {$xb + $ext}]]
            crect metal2 [expr {$xa - $ext}] [expr {$gy - 0.1}] [expr {$xb + $ext}] [expr {$gy + 0.1}] $net $tier
            foreach x $xs {
                crect metal1 [expr {$x - 0.15}] [expr {$gy - 0.105}] [expr {$x + 0.15}] [expr {$gy + 0.105}] $net $tier
                rect via1 [expr {$x - 0.1}] [expr {$gy - 0.1}] [expr {$x + 0.1}] [expr {$gy + 0.1}] $net $tier
            }
            lappend groups [list $bname $net bus $gy $xa $xb 0 $tier]
        }
    }
}

# ---- in-row wiring: straps (Metal3 across the columns of one net) -------------
# levels are found by trial against everything already placed; a net on the
# block's rail is taken to the ring (via2/via1 on the ring's Metal1), except in
# the output blocks, whose rail and OUT straps are wide and go up to the rails
proc obuf::straps {bname {power 0}} {
    variable blk; variable unit; variable groups; variable WW
    set b $blk($bname)
    set tier [dict get $b tier]; set rail [dict get $b rail]
    foreach ru [dict get $b rows] {
        set nets [dict create]
        set real {}
        foreach inst $ru { if {[dict get $unit($inst) dev] ne "DUM"} { lappend real $inst } }
        foreach inst $real {
            set u $unit($inst)
            foreach x [dict get $u cols] n [dict get $u cnet] {
                # a rail column at the row end next to the ring: Metal1 bridge
                if {$n eq $rail && !$power && [llength $real] == [llength $ru] &&
                    (($inst eq [lindex $real 0] && $x == [lindex [dict get $u cols] 0]) ||
                     ($inst eq [lindex $real end] && $x == [lindex [dict get $u cols] end]))} {
                    set xr [expr {$inst eq [lindex $real 0] ? [dict get $b x1] : [dict get $b x2]}]
                    set cy [dict get $u cy]; set hb 0.15
                    crect metal1 [expr {min($xr, $x)}] [expr {$cy - $hb}] [expr {max($xr, $x)}] [expr {$cy + $hb}] $rail $tier
                    m2area [list [list $x $inst]] $cy $rail
                    continue
                }
                dict lappend nets $n [list $x $inst]
            }
        }
        # output devices: their columns' Metal2 doubled to 0.4 um (JMAX 2 mA/um:
        # 0.8 mA; a column carries at most half a column's share each way)
        if {$power} {
            # facing columns of two units on one net are joined into one bar
            set cl {}
            foreach inst $real {
                set u $unit($inst)
                foreach x [dict get $u cols] n [dict get $u cnet] { lappend cl [list $x $n [dict get $u cy] [dict get $u hc]] }
            }
            set cl [lsort -real -index 0 $cl]
            set k 0
            while {$k < [llength $cl]} {
                lassign [lindex $cl $k] xa n cy hc
                set xb $xa
                while {$k + 1 < [llength $cl] && [lindex $cl $k+1 1] eq $n && [lindex $cl $k+1 0] - $xb < 0.85} {
                    incr k; set xb [lindex $cl $k 0]
                }
                crect metal2 [expr {$xa - 0.2}] [expr {$cy - $hc}] [expr {$xb + 0.2}] [expr {$cy + $hc}] $n $tier
                incr k
            }
        }
        # order: wide ones, then the most constrained (shortest columns), longer spans
        set order {}
        dict for {n cs} $nets {
            set xs {}; set lo -1e9; set hi 1e9
            foreach c $cs {
                lassign $c x inst
                lappend xs $x
                set u $unit($inst)
                set lo [expr {max($lo, [dict get $u cy] - [dict get $u hc])}]
                set hi [expr {min($hi, [dict get $u cy] + [dict get $u hc])}]
            }
            set wide [expr {$power && ($n eq $rail || $n eq "OUT")}]
            set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
            lappend order [list [expr {$wide ? 0 : 1}] [format %.2f [expr {$hi - $lo}]] [expr {-$span}] $n]
        }
        # the row's wide straps share the columns' level range: each gets a slot
        # of its own, spread evenly over it, the rail's next to its rail (taken
        # from the middle outward, the first one left no room for a second on
        # short fingers)
        set wn {}
        foreach o $order { if {[lindex $o 0] == 0} { lappend wn [lindex $o 3] } }
        set slot [dict create]
        if {[llength $wn] > 1} {
            set lo -1e9; set hi 1e9
            foreach n $wn {
                lassign [strap_range [dict get $nets $n] 1] a z
                set lo [expr {max($lo, $a)}]; set hi [expr {min($hi, $z)}]
            }
            # 2 um straps, 0.24 apart (the wide-metal space)
            set need [expr {([llength $wn] - 1) * 2.24}]
            if {$hi - $lo < $need - 1e-6} {
                fail "$bname: wide straps {$wn} need [format %.2f $need] um of column for their levels, have [format %.2f [expr {$hi - $lo}]]"
            }
            # rail slot first, counted from the rail's side (VDD above, VSS below)
            set wn [concat [lsearch -all -inline -exact $wn $rail] [lsearch -all -inline -not -exact $wn $rail]]
            set up [expr {$rail eq "VDD"}]
            set k 0
            foreach n $wn {
                set f [expr {$k / double([llength $wn] - 1)}]
                dict set slot $n [snap [expr {$up ? $hi - $f * ($hi - $lo) : $lo + $f * ($hi - $lo)}]]
                incr k
            }
        }
        foreach o [lsort -real -index 0 [lsort -real -index 1 [lsort -real -index 2 $order]]] {
            lassign $o w r sp n
            strap $bname $n [dict get $nets $n] [expr {$w == 0}] [expr {$n eq $rail && !$power}] \
                [expr {[dict exists $slot $n] ? [dict get $slot $n] : ""}]
        }
    }
}
# a generated Metal2 column shorter than the minimum area (0.144 um2) gets a
# 0.26 um bar at y: over a run of such columns of the net closer than 1 um
# (facing columns of two units), else a 0.6 um pad (XMS1, XMNd1, XMNd2)
proc obuf::m2area {cs y net} {
    variable unit
    set xs {}
    foreach c $cs {
        lassign $c x inst
        set u $unit($inst)
        if {0.2 * 2 * [dict get $u hc] < 0.15} { lappend xs $x; set tier [dict get $u tier] }
    }
    if {![llength $xs]} return
    set xs [lsort -real $xs]
    set runs {}; set cur [list [lindex $xs 0]]
    foreach x [lrange $xs 1 end] {
        if {$x - [lindex $cur end] < 1.0} { lappend cur $x } else { lappend runs $cur; set cur [list $x] }
    }
    lappend runs $cur
    foreach r $runs {
        set a [lindex $r 0]; set b [lindex $r end]
        if {$a != $b} {
            crect metal2 [expr {$a - 0.1}] [expr {$y - 0.13}] [expr {$b + 0.1}] [expr {$y + 0.13}] $net $tier
            continue
        }
        set done 0
        foreach {l rr} {0.3 0.3 0.5 0.1 0.1 0.5} {
            if {[free metal2 $net [expr {$a - $l}] [expr {$y - 0.13}] [expr {$a + $rr}] [expr {$y + 0.13}]]} {
                rect metal2 [expr {$a - $l}] [expr {$y - 0.13}] [expr {$a + $rr}] [expr {$y + 0.13}] $net $tier
                set done 1; break
            }
        }
        if {!$done} { fail "no room for a Metal2 area pad at $a $y ($net)" }
    }
}
# the range of strap levels (centre lines) over columns cs: the strap's vias
# stay on the generated Metal2 of every column
proc obuf::strap_range {cs wide} {
    variable unit
    # a wide (output device) strap is 2 um of Metal3 with 1.8 um of Via2 on each
    # column: 4 cuts a column, the column's current split above and below it
    set m [expr {$wide ? 0.95 : 0.145}]
    set lo -1e9; set hi 1e9
    foreach c $cs {
        set u $unit([lindex $c 1])
        set lo [expr {max($lo, [dict get $u cy] - [dict get $u hc] + $m)}]
        set hi [expr {min($hi, [dict get $u cy] + [dict get $u hc] - $m)}]
    }
    return [list $lo $hi]
}
# pref: a level to try first (a wide strap's slot)
proc obuf::strap {bname net cs wide ringtie {pref ""}} {
    variable blk; variable unit; variable groups; variable WW
    set b $blk($bname)
    set tier [dict get $b tier]
    set xs {}
    foreach c $cs { lappend xs [lindex $c 0] }
    lassign [strap_range $cs $wide] lo hi
    set xa [tcl::mathfunc::min {*}$xs]; set xb [tcl::mathfunc::max {*}$xs]
    set h [expr {$wide ? 1.0 : 0.19}]
    set hv [expr {$wide ? 0.9 : 0.1}]
    set xr1 [dict get $b x1]; set xr2 [dict get $b x2]
    # levels from the middle of the columns outward (the gate rows keep clear)
    set ys {}
    set mid [expr {($lo + $hi) / 2.0}]
    for {set k 0} {$mid - $k * 0.05 >= $lo - 1e-6} {incr k} {
        lappend ys [snap [expr {$mid - $k * 0.05}]]
        if {$k && $mid + $k * 0.05 <= $hi + 1e-6} { lappend ys [snap [expr {$mid + $k * 0.05}]] }
    }
    # prefer the level farthest (up to 2 um, an output gate's strap 4 um) from
    # other nets' Metal3 over the strap's span: less coupling between the
    # straps of a row (fn1/fn2, tp; A and nlt across the cascodes)
    variable quiet
    set cc [expr {$net in $quiet ? 4.0 : 2.0}]
    set ys [lsort -real -decreasing -index 1 [lmap y $ys { list $y [clearance metal3 $net [expr {$xa - $h}] [expr {$y - $h}] [expr {$xb + $h}] [expr {$y + $h}] $cc] }]]
    set ys [lmap p $ys { lindex $p 0 }]
    if {$pref ne ""} { set ys [linsert $ys 0 $pref] }
    foreach y $ys {
        set a [expr {$xa - $h}]; set z [expr {$xb + $h}]
        if {$ringtie} {
            # extend to the nearer ring side that is free
            set ok 0
            foreach xr [lsort -real -index 1 [list [list $xr1 [expr {$xa - $xr1}]] [list $xr2 [expr {$xr2 - $xb}]]]] {
                set xr [lindex $xr 0]
                set a2 [expr {min($a, $xr - 0.19)}]; set z2 [expr {max($z, $xr + 0.19)}]
                if {![free metal3 $net $a2 [expr {$y - $h}] $z2 [expr {$y + $h}] why]} continue
                if {![free metal2 $net [expr {$xr - 0.19}] [expr {$y - 0.19}] [expr {$xr + 0.19}] [expr {$y + 0.19}] why]} continue
                if {![free metal1 $net [expr {$xr - 0.15}] [expr {$y - 0.15}] [expr {$xr + 0.15}] [expr {$y + 0.15}] why]} continue
                set ok 1; set a $a2; set z $z2
                break
            }
            if {!$ok} continue
        } elseif {![free metal3 $net $a [expr {$y - $h}] $z [expr {$y + $h}] why]} continue
        # via2 on every column of the net
        set vok 1
        foreach x $xs {
            if {![free via2 $net [expr {$x - 0.1}] [expr {$y - $hv}] [expr {$x + 0.1}] [expr {$y + $hv}] why]} { set vok 0; break }
        }
        if {!$vok} continue
        rect metal3 $a [expr {$y - $h}] $z [expr {$y + $h}] $net $tier
        foreach x $xs { rect via2 [expr {$x - 0.1}] [expr {$y - $hv}] [expr {$x + 0.1}] [expr {$y + $hv}] $net $tier }
        m2area $cs $y $net
        if {$ringtie} {
            set xr [expr {$a < $xa - $h - 0.01 ? $xr1 : $xr2}]
            via 1 $xr $y $net $tier
            via 2 $xr $y $net $tier
        } else {
            lappend groups [list $bname $net strap $y $xa $xb $wide $tier]
        }
        return
    }
    if {![info exists why]} { set why "range $lo..$hi empty" }
    fail "$bname: no strap level for $net (last: $why)"
}

# ---- spines (Metal4) from a block's straps and buses to the channel or rails ------
# A spine lands on every strap and bus of its net in the block (via3; on a bus
# via2 with a Metal3 pad first) and, for a net that leaves the block, runs on to
# its channel track. While the channel is not placed yet a global spine claims
# the whole channel height, so no two spines that reach the channel share an x.
variable obuf::chan;   # {y0 y1}: channel in planning coordinates (P tier still high)

proc obuf::spine_try {net x grp wide ylo yhi {ty ""}} {
    variable WW; variable W3; variable why
    set why ""
    set w [expr {$wide ? $WW : $W3}]; set h [expr {$w / 2.0}]
    if {$ty ne ""} {
        set hv [expr {$wide ? 0.6 : 0.1}]
        if {![free via3 $net [expr {$x - $hv}] [expr {$ty - $hv}] [expr {$x + $hv}] [expr {$ty + $hv}] why]} { return 0 }
    }
    if {![free metal4 $net [expr {$x - $h}] $ylo [expr {$x + $h}] $yhi why]} { return 0 }
    set new3 {}
    foreach g $grp {
        lassign $g bname n kind y xa xb gw tier
        set he [expr {$gw ? 1.0 : 0.19}]
        if {$x < $xa || $x > $xb} {
            set lay [expr {$kind eq "bus" ? "metal2" : "metal3"}]
            set hh [expr {$kind eq "bus" ? 0.1 : $he}]
            set r [list [expr {min($x, $xa) - $he}] [expr {$y - $hh}] [expr {max($x, $xb) + $he}] [expr {$y + $hh}]]
            if {![free $lay $net {*}$r why]} { return 0 }
            if {$lay eq "metal3"} { lappend new3 $r }
        }
        if {$kind eq "bus"} {
            set r [landing $x $y $grp]
            lappend new3 $r
            if {![free metal3 $net {*}$r why]} { return 0 }
            if {![free via2 $net [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] why]} { return 0 }
        }
        set hv [expr {$gw ? 0.6 : 0.1}]
        if {![free via3 $net [expr {$x - $hv}] [expr {$y - $hv}] [expr {$x + $hv}] [expr {$y + $hv}] why]} { return 0 }
    }
    # the new Metal3 pieces of this spine among themselves (no notch)
    for {set i 0} {$i < [llength $new3]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $new3]} {incr j} {
            set d [dist [lindex $new3 $i] [lindex $new3 $j]]
            if {$d > 1e-6 && $d < 0.21} { set why "own Metal3 pieces $d apart"; return 0 }
        }
    }
    return 1
}
# the Metal3 pad of a spine on a bus at x y: 0.38 square, grown to join a strap
# of the spine's groups that would come closer than the Metal3 spacing (a
# diode's gate bus beside its drain strap on short fingers: a notch otherwise)
proc obuf::landing {x y grp} {
    set r [list [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]]
    foreach g $grp {
        lassign $g bname n kind sy xa xb gw
        if {$kind ne "strap"} continue
        set he [expr {$gw ? 1.0 : 0.19}]
        set s [list [expr {min($x, $xa) - $he}] [expr {$sy - $he}] [expr {max($x, $xb) + $he}] [expr {$sy + $he}]]
        set d [dist $r $s]
        if {$d > 1e-6 && $d < 0.21 && [lindex $s 0] <= [lindex $r 0] && [lindex $s 2] >= [lindex $r 2]} {
            set r [list [lindex $r 0] [expr {min([lindex $r 1], [lindex $s 1])}] [lindex $r 2] [expr {max([lindex $r 3], [lindex $s 3])}]]
        }
    }
    return $r
}
proc obuf::spine_commit {net x grp wide ylo yhi tier global} {
    variable WW; variable W3; variable spines
    set w [expr {$wide ? $WW : $W3}]; set h [expr {$w / 2.0}]
    foreach g $grp {
        lassign $g bname n kind y xa xb gw gtier
        set he [expr {$gw ? 1.0 : 0.19}]
        if {$x < $xa || $x > $xb} {
            set lay [expr {$kind eq "bus" ? "metal2" : "metal3"}]
            set hh [expr {$kind eq "bus" ? 0.1 : $he}]
            rect $lay [expr {min($x, $xa) - $he}] [expr {$y - $hh}] [expr {max($x, $xb) + $he}] [expr {$y + $hh}] $net $gtier
        }
        if {$kind eq "bus"} {
            rect metal3 {*}[landing $x $y $grp] $net $gtier
            pad via2 $x $y $net 0.2 $gtier
        }
        set hv [expr {$gw ? 0.6 : 0.1}]
        rect via3 [expr {$x - $hv}] [expr {$y - $hv}] [expr {$x + $hv}] [expr {$y + $hv}] $net $gtier
    }
    if {$global} {
        # drawn once the channel is placed; registered now over the claimed span
        rect metal4 [expr {$x - $h}] $ylo [expr {$x + $h}] $yhi $net $tier 0
        variable track
        set hv [expr {$wide ? 0.6 : 0.1}]
        rect via3 [expr {$x - $hv}] [expr {$track($net) - $hv}] [expr {$x + $hv}] [expr {$track($net) + $hv}] $net X 0
        set ys {}; foreach g $grp { lappend ys [lindex $g 3] }
        lappend spines [list $net $x $w $tier $ys]
    } else {
        rect metal4 [expr {$x - $h}] $ylo [expr {$x + $h}] $yhi $net $tier
    }
}
# room of a spine rect to the nearest other net's Metal4, at most SC; a quiet
# net (the output gates A, B: high impedance, their coupling costs phase
# margin) wants QX more on either side
variable obuf::SC 1.5
variable obuf::QX 1.0
variable obuf::quiet {A B}
variable obuf::onegate {XMPO XMNO}
variable obuf::fold {fp1 fp2 fn1 fn2}
proc obuf::sclear {net x1 y1 x2 y2} {
    variable shp; variable SC; variable QX; variable quiet
    set r [list $x1 $y1 $x2 $y2]
    set cap [expr {$SC + $QX}]
    set best $SC
    foreach id [near metal4 $x1 $y1 $x2 $y2 $cap] {
        lassign $shp($id) la na a1 b1 a2 b2
        if {$na eq $net} continue
        set d [dist $r [list $a1 $b1 $a2 $b2]]
        if {$net in $quiet || $na in $quiet} { set d [expr {$d - $QX}] }
        set best [expr {min($best, $d)}]
    }
    return $best
}
# find x for a spine over groups grp; dir: up (to the VDD rail) down (VSS rail)
# chan (to the channel) or local
proc obuf::spine {net grp dir wide {yrail ""}} {
    variable track; variable tspan; variable WW; variable W3
    set w [expr {$wide ? $WW : $W3}]; set h [expr {$w / 2.0}]
    set ys {}; set ia -1e9; set ib 1e9; set ua 1e9; set ub -1e9
    foreach g $grp {
        lassign $g bname n kind y xa xb
        lappend ys $y
        set ia [expr {max($ia, $xa)}]; set ib [expr {min($ib, $xb)}]
        set ua [expr {min($ua, $xa)}]; set ub [expr {max($ub, $xb)}]
        set tier [lindex $g 7]
    }
    set ylo [expr {[tcl::mathfunc::min {*}$ys] - $h}]
    set yhi [expr {[tcl::mathfunc::max {*}$ys] + $h}]
    set lim {-1e9 1e9}
    switch $dir {
        chan  {
            # P spines come down to the track, N spines go up to it; the P tier
            # still sits high (planning), nothing else lies in between
            if {$tier eq "P"} { set ylo [expr {$track($net) - $h}] } else { set yhi [expr {$track($net) + $h}] }
            set lim $tspan($net)
        }
        up    { set yhi $yrail }
        down  { set ylo $yrail }
    }
    set c [expr {$ia <= $ib ? ($ia + $ib) / 2.0 : ($ua + $ub) / 2.0}]
    set reach [expr {($ub - $ua) / 2.0 + 4.0}]
    # the free position nearest the centre that keeps SC from other nets'
    # Metal4 (side coupling along a spine runs over its whole length: packed at
    # the minimum space, spines of the fold and output-gate nets coupled tens of
    # fF into each other), else the free one with the most room
    variable SC
    set best ""; set bc -1
    for {set k 0} {$k * 0.05 <= $reach && $bc < $SC - 1e-6} {incr k} {
        foreach s {1 -1} {
            set x [snap [expr {$c + $s * $k * 0.05}]]
            if {$x < [lindex $lim 0] || $x > [lindex $lim 1]} continue
            if {[spine_try $net $x $grp $wide $ylo $yhi [expr {$dir eq "chan" ? $track($net) : ""}]]} {
                set cl [sclear $net [expr {$x - $h}] $ylo [expr {$x + $h}] $yhi]
                if {$cl > $bc + 1e-6} { set bc $cl; set best $x }
                if {$bc >= $SC - 1e-6} break
            }
            if {$k == 0} break
        }
    }
    if {$best ne ""} {
        set x $best
        spine_commit $net $x $grp $wide $ylo $yhi $tier [expr {$dir eq "chan"}]
        if {$dir in {up down}} {
            # wide via4 onto the rail
            set yv [expr {$dir eq "up" ? $yhi - 0.6 : $ylo + 0.6}]
            rect via4 [expr {$x - 0.6}] [expr {$yv - 0.6}] [expr {$x + 0.6}] [expr {$yv + 0.6}] $net $tier
        }
        return $x
    }
    variable why
    set x [snap $c]; spine_try $net $x $grp $wide $ylo $yhi
    fail "no spine position for $net over {$grp} (at $x: $why)"
}

# ---- ring to rail: a wide stack just outside the ring's rail side ----------------
proc obuf::ringtie {bname x} {
    variable blk; variable WW
    set b $blk($bname)
    set tier [dict get $b tier]; set net [dict get $b rail]
    set h [expr {$WW / 2.0}]
    # a 0.3 um neck from the ring, then the wide pad 0.22 clear of the ring
    # (a wide pad merged into the ring would put the wide-metal space on the
    # gate bars 0.21 inside the ring)
    set s [expr {$net eq "VDD" ? 1 : -1}]
    set yr [dict get $b [expr {$s > 0 ? "y2" : "y1"}]]
    set yc [expr {$yr + $s * (0.30 + $h)}]
    crect metal1 [expr {$x - 0.15}] $yr [expr {$x + 0.15}] [expr {$yr + $s * 0.30}] $net $tier
    foreach n {1 2 3 4} {
        wvia $n [expr {$x - $h}] [expr {$yc - $h}] [expr {$x + $h}] [expr {$yc + $h}] $net $tier
    }
}

# ---- one block routed: buses, straps, dummies done; spines per net ---------------
proc obuf::wire_block {bname {power 0}} {
    buses $bname
    straps $bname $power
}
proc obuf::spine_block {bname global {power 0}} {
    variable groups; variable blk; variable rails
    set b $blk($bname)
    set byn [dict create]
    foreach g $groups { if {[lindex $g 0] eq $bname} { dict lappend byn [lindex $g 1] $g } }
    dict for {net grp} $byn {
        set rail [dict get $b rail]
        # a gate on a rail (XMS1) is wired by hand (xs_gate)
        if {$net in {VDD VSS} && !($power && $net eq $rail)} continue
        if {$power && $net eq $rail} {
            foreach g $grp {
                if {$rail eq "VDD"} { spine $net [list $g] up 1 [dict get $rails P] } else { spine $net [list $g] down 1 [dict get $rails N] }
            }
        } elseif {$net eq "OUT"} {
            spine $net $grp chan 1
        } elseif {$net in $global} {
            if {[catch {spine $net $grp chan 0}]} {
                foreach g $grp { spine $net [list $g] chan 0 }
            }
        } elseif {[llength $grp] > 1} {
            if {[catch {spine $net $grp local 0} err]} { fail "$bname: local net $net: $err" }
        }
    }
}

# ---- resistors and capacitors ----------------------------------------------------
# rppd (bar 0: no contact bar, CntB.h1) standing; its P+ ring is its own, tied to
# the substrate; heads (generator's Metal2 pads) at +-(l/2 + 0.24)
proc obuf::res {inst w l cx cy} {
    variable cells; variable res
    lappend cells [list res $inst [list rppd [list w $w l $l bar 0]] \
        [expr {$cx - $w / 2.0 - 0.56}] [expr {$cy - $l / 2.0 - 0.99}] X]
    set res($inst) [dict create cx $cx cy $cy w $w l $l head [expr {$l / 2.0 + 0.24}]]
}
proc obuf::head {inst side} {
    variable res
    dict with res($inst) {}
    return [list $cx [expr {$cy + $side * $head}]]
}
# via2 on a head, with the Metal3 pad (narrow or wide)
proc obuf::headpin {inst side net {wide 0}} {
    variable WW
    lassign [head $inst $side] x y
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $net
    # the generator's head pad of a 0.5 um rppd is below the Metal2 minimum area
    pad metal2 $x $y $net 0.38
    set w [expr {$wide ? $WW : 0.38}]
    pad metal3 $x $y $net $w
    return [list $x $y]
}
# cap_cmim: Metal5 bottom plate (m) w+1.2 square at x0 y0; TopMetal1 top (p)
proc obuf::cap {inst w x0 y0} {
    variable cells; variable cap
    lappend cells [list cap $inst [list cap_cmim [list w $w l $w]] $x0 $y0 X]
    set cap($inst) [dict create x1 $x0 y1 $y0 x2 [expr {$x0 + $w + 1.2}] y2 [expr {$y0 + $w + 1.2}]]
    rect metal5 $x0 $y0 [expr {$x0 + $w + 1.2}] [expr {$y0 + $w + 1.2}] [lindex [dict get $::obuf::dev($inst) nodes] 1] X 0
}
# stack from a Metal3 pad at x y up to TopMetal1 (TopVia1 0.62 box as ota2)
proc obuf::totm1 {x y net} {
    via 3 $x $y $net
    tom6 $x $y $net
}
# stack from Metal4 at x y up to TopMetal1
proc obuf::tom6 {x y net} {
    pad metal4 $x $y $net 0.38
    pad metal5 $x $y $net 1.0
    pad via4 $x $y $net 0.2
    pad via5 $x $y $net 0.62
    pad metal6 $x $y $net 1.7
}

# ---- channel: one Metal3 track per net, packed left-edge ---------------------------
variable obuf::track;  # net -> y
variable obuf::tspan;  # net -> {xa xb}
proc obuf::tracks {global extra} {
    variable groups; variable track; variable tspan; variable chan; variable WW
    # track pitch 0.8 (0.42 between tracks, not the 0.21 minimum): less
    # coupling between the long channel tracks
    set TP 0.8
    array unset tspan
    # estimated span of each net: its straps and buses in every block, 3 um more
    foreach g $groups {
        lassign $g b net kind y xa xb
        if {$net ni $global || $net in {VDD VSS}} continue
        if {![info exists tspan($net)]} { set tspan($net) [list $xa $xb] }
        lassign $tspan($net) a c
        set tspan($net) [list [expr {min($a, $xa)}] [expr {max($c, $xb)}]]
    }
    foreach {net xa xb} $extra {
        if {![info exists tspan($net)]} { set tspan($net) [list $xa $xb] }
        lassign $tspan($net) a b
        set tspan($net) [list [expr {min($a, $xa)}] [expr {max($b, $xb)}]]
    }
    foreach net [array names tspan] {
        lassign $tspan($net) a b
        set tspan($net) [list [expr {$a - 3.0}] [expr {$b + 3.0}]]
    }
    # OUT is wide and gets the lowest track of its own
    set y0 [expr {[lindex $chan 0] + 0.6}]
    set track(OUT) [expr {$y0 + $WW / 2.0}]
    set y [expr {$y0 + $WW + 0.3 + 0.19}]
    # the output gates (quiet nets) have rows of their own, an empty row between
    # them and the rest: B (spines from the N tier) the lowest row, A (from the
    # P tier) the highest, so their spines are short too
    variable quiet
    lassign $quiet qa qb
    set track($qb) $y
    set y [expr {$y + 2 * $TP}]
    # the fold nodes keep the rows next to them free over their span (no other
    # track beside them: coupling into the cascodes' sources); rows hold spans
    # {xa xb fold}
    variable fold
    set rows {}
    foreach net [lsort -command {apply {{a b} { upvar 1 ::obuf::tspan t
            expr {[lindex $t($a) 0] < [lindex $t($b) 0] ? -1 : 1} }}} [array names tspan]] {
        if {$net in [list OUT $qa $qb]} continue
        lassign $tspan($net) xa xb
        set f [expr {$net in $fold}]
        for {set k 0} {1} {incr k} {
            set ok 1
            foreach r [list [expr {$k - 1}] $k [expr {$k + 1}]] {
                if {$r < 0 || $r >= [llength $rows]} continue
                foreach sp [lindex $rows $r] {
                    lassign $sp a b sf
                    set over [expr {$a < $xb + 0.79 && $b > $xa - 0.79}]
                    if {$over && ($r == $k || $f || $sf)} { set ok 0; break }
                }
                if {!$ok} break
            }
            if {$ok} break
        }
        while {[llength $rows] <= $k} { lappend rows {} }
        lset rows $k [concat [lindex $rows $k] [list [list $xa $xb $f]]]
        set track($net) [expr {$y + $k * $TP}]
    }
    set track($qa) [expr {$y + ([llength $rows] + 1) * $TP}]
    return [expr {$track($qa) + $TP + 0.4 - [lindex $chan 0]}]
}
# the drawn span of each track: its spines' x (inside the estimate), pins
proc obuf::track_spans {extra} {
    variable spines; variable tspan
    array set est [array get tspan]
    array unset tspan
    foreach s $spines {
        lassign $s net x
        if {![info exists tspan($net)]} { set tspan($net) [list $x $x] }
        lassign $tspan($net) a b
        set tspan($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
    foreach {net xa xb} $extra {
        lassign $tspan($net) a b
        set tspan($net) [list [expr {min($a, $xa)}] [expr {max($b, $xb)}]]
    }
    foreach net [array names tspan] {
        lassign $tspan($net) a b; lassign $est($net) ea eb
        if {$a < $ea || $b > $eb} { fail "track $net {$a $b} outside its estimate {$ea $eb}" }
    }
}

# ---- floorplan ---------------------------------------------------------------------
# rows of whole devices (nf = ng)
proc obuf::whole {devs {side top}} {
    variable dev
    set r {}
    foreach d $devs { lappend r [list $d [dict get $dev($d) ng] $side] }
    return $r
}
# class-AB row: the floating pair's two halves (d11: nlt-nlb, d12: A-B) at
# the ends with the bias diodes between them, so no column of the output gates
# faces one of nlt/nlb; the diode d1's gate bus on the other side
proc obuf::ab_row {d11 d1 d2 d12} {
    set r [whole [list $d11]]
    lappend r [lindex [whole [list $d1] bottom] 0]
    lappend r {*}[whole [list $d2 $d12]]
    return $r
}
# ABBA order of n units, and its mirror (A <-> B)
proc obuf::abba {n} {
    set s {}
    for {set i 0} {$i < $n} {incr i} { lappend s [lindex {A B B A} [expr {$i % 4}]] }
    return $s
}
# matched pair a b: rows of units of nf fingers, common centroid; one row (ABBA...)
# or two rows (the second the mirror of the first); a dummy finger at each row end
proc obuf::pair {a b nf nrows {sa top} {sb top}} {
    variable dev
    set u [expr {[dict get $dev($a) ng] / $nf}]
    if {[dict get $dev($b) ng] != [dict get $dev($a) ng] || $u * $nf != [dict get $dev($a) ng]} {
        fail "pair $a $b: ng [dict get $dev($a) ng]/[dict get $dev($b) ng] not in units of $nf"
    }
    set per [expr {2 * $u / $nrows}]
    set wf [dict get $dev($a) wf]; set l [dict get $dev($a) l]
    set rows {}
    set pat [abba $per]
    for {set r 0} {$r < $nrows} {incr r} {
        set row [list [list DUM 1 top $wf $l]]
        foreach c $pat {
            set flip [expr {$r % 2 ? ($c eq "A" ? "B" : "A") : $c}]
            lappend row [expr {$flip eq "A" ? [list $a $nf $sa] : [list $b $nf $sb]}]
        }
        lappend row [list DUM 1 top $wf $l]
        lappend rows $row
    }
    return $rows
}
# one device split in units of nf fingers with a dummy at each end
# (side: the gate-bus row, nearest the channel keeps the gate's spine short)
proc obuf::devsplit {d nf {side top}} {
    variable dev
    set wf [dict get $dev($d) wf]; set l [dict get $dev($d) l]
    set row [list [list DUM 1 top $wf $l]]
    for {set i 0} {$i < [dict get $dev($d) ng] / $nf} {incr i} { lappend row [list $d $nf $side] }
    lappend row [list DUM 1 top $wf $l]
    return [list $row]
}

variable obuf::rails
proc obuf::build {} {
    variable dev; variable blk; variable chan; variable rails; variable shapes; variable cells
    variable spines; variable track; variable tspan; variable labels; variable pins; variable res; variable cap
    variable WW
    read_netlist
    # blocks of each tier, left to right; XS hangs under PS sharing its ring side
    set Pspec [list \
        PB  [list [whole {XMB4 XMB3 XMB5 XMPbcs XMPabs XMPrs XMP5}] [whole {XMPbc XMP6}]] \
        PIN [pair XMP1 XMP2 2 2 top bottom] \
        PS  [list {*}[pair XMP7 XMP8 1 1] {*}[pair XMP9 XMP10 2 1]] \
        PA  [list [ab_row XMP11 XMPd1 XMPd2 XMP12]] \
        PO  [devsplit XMPO 2 bottom] ]
    set Nspec [list \
        NB  [list [whole {XMB1 XMB2 XMS2}] [whole {XMB6 XMNbcs XMNabs}] [whole {XMS3 XMNbc XMNr1 XMNr2 XMN6 XMN5}]] \
        NIN [pair XMN1 XMN2 2 2 top bottom] \
        NS  [list {*}[pair XMN9 XMN10 2 1] {*}[pair XMN7 XMN8 1 2]] \
        NA  [list [ab_row XMN11 XMNd1 XMNd2 XMN12]] \
        NO  [devsplit XMNO 2] ]
    set XSspec [list [whole XMS1 bottom]]
    set XL 31.0;  # left region: bias resistors and decoupling caps
    set GB 1.6;   # ring to ring between blocks
    # N tier: ring bottoms on one line above the VSS rail
    set yrN 4.0
    set rails [dict create N [expr {$yrN - 0.15 - 1.2}]]
    set x $XL; set Ntop 0
    foreach {name rows} $Nspec {
        lassign [block_dims n $rows $name] W H
        block $name n $rows $x [expr {$yrN + $H}] N
        set x [expr {$x + $W + $GB}]; set Ntop [expr {max($Ntop, $yrN + $H)}]
    }
    set Nright $x
    # channel in planning coordinates: Hmax high; the P tier above it
    set Hmax 40.0
    set chan [list [expr {$Ntop + 0.6}] [expr {$Ntop + 0.6 + $Hmax}]]
    set Pdrop 0
    foreach {name rows} $Pspec {
        lassign [block_dims p $rows $name] W H
        if {$name eq "PS"} { lassign [block_dims p $XSspec] w2 h2; set H [expr {$H + $GB + $h2}] }
        set Pdrop [expr {max($Pdrop, $H)}]
    }
    set yrP [expr {[lindex $chan 1] + 0.6 + $Pdrop}]
    dict set rails P [expr {$yrP + 0.15 + 1.2}]
    set x $XL
    foreach {name rows} $Pspec {
        lassign [block_dims p $rows $name] W H
        block $name p $rows $x $yrP P
        if {$name eq "PS"} {
            lassign [block_dims p $XSspec] w2 h2
            block XS p $XSspec [expr {$x + ($W - $w2) / 2.0}] [expr {$yrP - $H - $GB}] P
        }
        set x [expr {$x + $W + $GB}]
    }
    set Pright $x
    # nwell over the whole P tier (no notches between blocks)
    rect nwell [expr {$XL - 0.79}] [expr {$yrP - $Pdrop - 0.79}] [expr {$Pright - $GB + 0.79}] [expr {$yrP + 0.79}] VDD P

    # nets that leave their block (or are pins): they get channel tracks
    set where [dict create]
    foreach b [array names blk] {
        foreach u [dict get $blk($b) units] {
            set d [dict get $::obuf::unit($u) dev]
            if {$d eq "DUM"} continue
            foreach t {D G S} { dict lappend where [dict get $dev($d) $t] $b }
        }
    }
    foreach d {XRB XRPC XRNC XRDA XRDB XCMA XCMB XCDA XCDB XCDP XCDN} {
        foreach n [lrange [dict get $dev($d) nodes] 0 1] { dict lappend where $n $d }
    }
    set global {}
    dict for {n bs} $where { if {[llength [lsort -unique $bs]] > 1 || $n in $pins} { lappend global $n } }

    # rings to the rails; straps and buses in every block
    foreach b [array names blk] {
        if {$b eq "XS"} continue
        set x1 [dict get $blk($b) x1]; set x2 [dict get $blk($b) x2]
        foreach x [list [expr {$x1 + 1.2}] [expr {$x2 - 1.2}]] { ringtie $b $x }
    }
    # XS (XMS1) hangs under PS: its ring joins PS's ring in Metal1 (no rail side)
    foreach x [list [expr {[dict get $blk(XS) x1] + 1.2}] [expr {[dict get $blk(XS) x2] - 1.2}]] {
        crect metal1 [expr {$x - 0.15}] [dict get $blk(XS) y2] [expr {$x + 0.15}] [dict get $blk(PS) y1] VDD P
    }
    set order {PIN 0 NIN 0 PS 0 NS 0 PO 1 NO 1 PA 0 NA 0 PB 0 NB 0 XS 0}
    foreach {b p} $order { wire_block $b $p }

    # side regions: x of their spines (they take part in the track packing)
    set xr0 [expr {max($Pright, $Nright) + 0.5}]
    set X(RPCa) 1.6; set X(RPCb) 4.4; set X(RB) 7.6; set X(RNCa) 10.8; set X(RNCb) 13.6
    set X(cd) 16.6;  # decoupling caps' left edge
    set X(vbp) [expr {$X(cd) + 11.2 + 1.3}]; set X(nbn) [expr {$X(cd) + 11.2 + 2.5}]
    # right region: damping resistors (standing), the fp2/fn2 stacks up to
    # TopMetal1, the damping caps' column (its middle takes the OUT stack up to
    # the Metal5 bar), the Miller caps
    set X(RDA) [expr {$xr0 + 1.6}]; set X(RDB) [expr {$xr0 + 4.6}]
    set X(fsa) [expr {$xr0 + 7.0}]; set X(fsb) [expr {$xr0 + 8.2}]
    set X(cd2) [expr {$xr0 + 9.6}]
    set wd [dict get $dev(XCDA) w]; set sd [expr {$wd + 1.2}]
    set X(out) [expr {$X(cd2) + $sd / 2.0 + 0.35}]
    # 0.6 between the plates: the caps' TopMetal1 keep 1.64 apart (TM1.b)
    set X(cm) [expr {$X(cd2) + $sd + 0.6}]
    set extra [list prc $X(RPCb) $X(RPCb) nr $X(RB) $X(RB) nrc $X(RNCb) $X(RNCb) \
        vbp $X(vbp) $X(vbp) nbn $X(nbn) $X(nbn) A $X(RDA) $X(RDA) B $X(RDB) $X(RDB) \
        fp2 $X(fsa) $X(fsa) fn2 $X(fsb) $X(fsb) OUT $X(out) $X(out) INP 0.3 0.3 INN 0.3 0.3]
    set Hch [tracks $global $extra]
    # spines, matched blocks first
    foreach {b p} $order { spine_block $b $global $p }
    track_spans $extra
    set delta [expr {$Hmax - $Hch}]
    set chan [list [lindex $chan 0] [expr {[lindex $chan 0] + $Hch}]]
    variable shift $delta
    set yVDD [expr {$yrP - $delta + 0.15}];  # VDD rail bottom (final)
    set yVSS [expr {$yrN - 0.15}];           # VSS rail top
    set xmax [expr {$X(cm) + [dict get $dev(XCMA) w] + 1.2 + 0.6}]
    rect metal5 0 [expr {$yVSS - 3.85}] $xmax $yVSS VSS X
    rect metal5 0 $yVDD $xmax [expr {$yVDD + 3.85}] VDD X
    set ymid [expr {([lindex $chan 0] + [lindex $chan 1]) / 2.0}]

    # bias resistors: RPC and RNC as two straight series halves (b = 0)
    set lpc [expr {[dict get $dev(XRPC) l] / 2.0}]; set lnc [expr {[dict get $dev(XRNC) l] / 2.0}]
    res XRPC_a [dict get $dev(XRPC) w] $lpc $X(RPCa) $ymid
    res XRPC_b [dict get $dev(XRPC) w] $lpc $X(RPCb) $ymid
    res XRB [dict get $dev(XRB) w] [dict get $dev(XRB) l] $X(RB) $ymid
    res XRNC_a [dict get $dev(XRNC) w] $lnc $X(RNCa) $ymid
    res XRNC_b [dict get $dev(XRNC) w] $lnc $X(RNCb) $ymid
    # RPC: VDD at the top of a, a-b joined at the bottom, prc at the top of b
    lassign [headpin XRPC_a 1 VDD 1] x y
    side_spine VDD $x $y [expr {$yVDD + 1.2}] 1
    lassign [headpin XRPC_a -1 rpcm] x1 y1; lassign [headpin XRPC_b -1 rpcm] x2 y2
    rect metal3 $x1 [expr {$y1 - 0.19}] $x2 [expr {$y1 + 0.19}] rpcm
    lassign [headpin XRPC_b 1 prc] x y; side_spine prc $x $y [track_y prc] 0
    lassign [headpin XRB 1 nr] x y; side_spine nr $x $y [track_y nr] 0
    lassign [headpin XRB -1 VSS 1] x y; side_spine VSS $x $y [expr {$yVSS - 1.2}] 1
    lassign [headpin XRNC_a -1 VSS 1] x y; side_spine VSS $x $y [expr {$yVSS - 1.2}] 1
    lassign [headpin XRNC_a 1 rncm] x1 y1; lassign [headpin XRNC_b 1 rncm] x2 y2
    rect metal3 $x1 [expr {$y1 - 0.19}] $x2 [expr {$y1 + 0.19}] rncm
    lassign [headpin XRNC_b -1 nrc] x y; side_spine nrc $x $y [track_y nrc] 0

    # decoupling caps: XCDP (p VDD, m vbp) under the VDD rail, XCDN (p nbn, m VSS) on the VSS rail
    set w [dict get $dev(XCDP) w]; set s [expr {$w + 1.2}]
    set yp [expr {$yVDD - 1.5 - $s}]
    cap XCDP $w $X(cd) $yp
    rect metal6 [expr {$X(cd) + 1.0}] [expr {$yp + $s - 2.5}] [expr {$X(cd) + $s - 1.0}] [expr {$yVDD + 2.5}] VDD
    for {set vx [expr {$X(cd) + 2.5}]} {$vx < $X(cd) + $s - 2.0} {set vx [expr {$vx + 0.9}]} { pad via5 $vx [expr {$yVDD + 1.5}] VDD 0.62 }
    set ym [expr {$yp + $s / 2.0}]
    rect metal5 [expr {$X(cd) + $s - 0.2}] [expr {$ym - 0.6}] [expr {$X(vbp) + 0.6}] [expr {$ym + 0.6}] vbp
    pad via4 $X(vbp) $ym vbp 0.2
    side_spine vbp $X(vbp) $ym [track_y vbp] 0 0
    set w [dict get $dev(XCDN) w]; set s [expr {$w + 1.2}]
    set yn [expr {$yVSS + 1.5}]
    cap XCDN $w $X(cd) $yn
    rect metal5 [expr {$X(cd) + 1.0}] [expr {$yVSS - 0.5}] [expr {$X(cd) + $s - 1.0}] [expr {$yn + 0.5}] VSS
    set ym [expr {$yn + $s / 2.0}]
    rect metal6 [expr {$X(cd) + $s - 2.5}] [expr {$ym - 0.85}] [expr {$X(nbn) + 0.85}] [expr {$ym + 0.85}] nbn
    pad metal5 $X(nbn) $ym nbn 1.0
    pad via5 $X(nbn) $ym nbn 0.62
    pad via4 $X(nbn) $ym nbn 0.2
    side_spine nbn $X(nbn) $ym [track_y nbn] 0 0

    # Miller caps (cascoded: top plate on the fold node fp2 / fn2, bottom plate
    # OUT) and the damping RCs at the right; OUT on a Metal5 bar that joins
    # every cap's bottom plate
    set w [dict get $dev(XCMA) w]; set s [expr {$w + 1.2}]
    set ya [expr {$yVDD - 1.0 - $s}]; set yb [expr {$yVSS + 1.0}]
    if {$ya < $yb + $s + 1.0} { fail "no room for the Miller caps: [expr {$yb + $s + 1.0 - $ya}] um short" }
    cap XCMA $w $X(cm) $ya
    cap XCMB $w $X(cm) $yb
    # damping caps at the top and bottom of their column, plates on the bar
    set yda [expr {$yVDD - 1.0 - $sd}]; set ydb [expr {$yVSS + 1.0}]
    cap XCDA $wd $X(cd2) $yda
    cap XCDB $wd $X(cd2) $ydb
    # the stack down to the OUT track keeps 0.95 um from the caps' MIM (Magic's
    # tech still carries the old MIM.i, via4 0.81 um from MIM)
    rect metal5 $X(cd2) [expr {$yb + 1.0}] [expr {$X(cm) + 0.2}] [expr {$ya + $s - 1.0}] OUT
    set yo [track_y OUT]; set xo [expr {$X(out) - 0.35}]
    if {$yo - 0.6 < $ydb + $sd + 0.35 || $yo + 0.6 > $yda - 0.35} { fail "OUT stack at $yo runs into a damping cap" }
    wvia 3 [expr {$xo - 0.6}] [expr {$yo - 0.6}] [expr {$xo + 0.6}] [expr {$yo + 0.6}] OUT
    rect via4 [expr {$xo - 0.6}] [expr {$yo - 0.6}] [expr {$xo + 0.6}] [expr {$yo + 0.6}] OUT
    # fold nodes: a Metal4 spine from the track to a stack up to TopMetal1, and
    # a TopMetal1 tab into the Miller cap's top plate next to the channel (the
    # damping caps' column lies between: the tabs pass between them)
    foreach {net xs ys c} [list fp2 $X(fsa) [expr {$ya + 2.0}] XCMA fn2 $X(fsb) [expr {$yb + $s - 2.0}] XCMB] {
        side_spine $net $xs $ys [track_y $net] 0 0
        tom6 $xs $ys $net
        rect metal6 [expr {$xs - 0.85}] [expr {$ys - 0.85}] [expr {$X(cm) + 4.0}] [expr {$ys + 0.85}] $net
    }
    # damping resistors: the gate-side head low (A) or high (B), nearest the
    # channel; the other head at its cap's height, a TopMetal1 tab into it
    set ld [dict get $dev(XRDA) l]
    set hd [expr {$ld / 2.0 + 0.24}]
    set yca [expr {$yda + $sd / 2.0}]; set ycb [expr {$ydb + $sd / 2.0}]
    res XRDA [dict get $dev(XRDA) w] $ld $X(RDA) [expr {$yca - $hd}]
    res XRDB [dict get $dev(XRDB) w] $ld $X(RDB) [expr {$ycb + $hd}]
    lassign [headpin XRDA -1 A] x y; side_spine A $x $y [track_y A] 0
    lassign [headpin XRDB 1 B] x y; side_spine B $x $y [track_y B] 0
    foreach {r sd2 net} {XRDA 1 cda XRDB -1 cdb} {
        lassign [headpin $r $sd2 $net] x y
        totm1 $x $y $net
        rect metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$X(cd2) + $sd / 2.0}] [expr {$y + 0.85}] $net
    }

    # the XS gate (VSS) goes down in Metal2 across the channel to the ring of the
    # N block under it (Metal2 is free in the channel)
    xs_gate

    # the pins, numbered in the layout's port order
    pinlabel VDD metal5 1.0 [expr {$yVDD + 0.5}] 3.0 [expr {$yVDD + 3.0}]
    pinlabel VSS metal5 1.0 [expr {$yVSS - 3.0}] 3.0 [expr {$yVSS - 0.5}]
    foreach n {INP INN} { pinlabel $n metal3 0.15 [expr {[track_y $n] - 0.15}] 0.75 [expr {[track_y $n] + 0.15}] }
    pinlabel OUT metal5 [expr {$X(out) - 0.4}] [expr {$yb + 2.0}] [expr {$X(out) + 0.4}] [expr {$yb + 4.0}]
}
proc obuf::track_y {net} { variable track; return $track($net) }
# a spine in a side region (final coordinates): from a pad at x y to y2
proc obuf::side_spine {net x y y2 wide {v3 1}} {
    variable WW; variable spines
    set h [expr {$wide ? $WW / 2.0 : 0.19}]
    if {$v3} {
        if {$wide} { rect via3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}] $net } else { pad via3 $x $y $net 0.2 }
    }
    rect metal4 [expr {$x - $h}] [expr {min($y, $y2) - $h}] [expr {$x + $h}] [expr {max($y, $y2) + $h}] $net
    if {$wide} {
        set yv [expr {$y2 > $y ? $y2 - 0.6 : $y2 + 0.6}]
        rect via4 [expr {$x - 0.6}] [expr {$yv - 0.6}] [expr {$x + 0.6}] [expr {$yv + 0.6}] $net
    } else {
        pad via3 $x $y2 $net 0.2
    }
}
proc obuf::pinlabel {name layer x1 y1 x2 y2} {
    variable labels; variable portorder
    lappend labels [list $name [expr {[lsearch $portorder $name] + 1}] $layer $x1 $y1 $x2 $y2]
}
proc obuf::xs_gate {} {
    variable blk; variable unit; variable shift
    set u $unit([lindex [dict get $blk(XS) units] 0])
    set x [dict get $u fx]
    set yg [expr {[dict get $u gb] - $shift}]
    foreach b [array names blk] {
        if {[dict get $blk($b) tier] ne "N"} continue
        if {$x > [dict get $blk($b) x1] + 1.5 && $x < [dict get $blk($b) x2] - 1.5} {
            # via1 on a Metal1 tongue just outside the ring (gate buses lie inside)
            set yr [dict get $blk($b) y2]
            rect metal1 [expr {$x - 0.15}] [expr {$yr - 0.08}] [expr {$x + 0.15}] [expr {$yr + 0.40}] VSS N
            rect via1 [expr {$x - 0.1}] [expr {$yr + 0.15}] [expr {$x + 0.1}] [expr {$yr + 0.35}] VSS N
            rect metal2 [expr {$x - 0.15}] [expr {$yr + 0.10}] [expr {$x + 0.15}] $yg VSS X
            return
        }
    }
    fail "no N block under the XS gate at x $x"
}

# ---- drawing ----------------------------------------------------------------------
# A Via1..Via4 area wider than one cut is painted at the extent of the cut array
# the kit's GDS rule puts in it (squares-grid 5 190 220: n cuts of 0.19 at 0.41,
# centred, 0.005 border: n*0.41 - 0.21 um), not at the area the allocator
# reserved: the GDS cuts stay where they were, and the metal drawn over the
# reserved area then surrounds Magic's via area by what it surrounds the cuts
# (Magic's DRC holds the surround rules V1.c, Vn.c1, Mn.c1 to the via area, not to
# the cut). Areas of 4 x 4 cuts and more (spacing 0.29 there) are left as drawn.
proc obuf::cutarea {layer x1 y1 x2 y2} {
    if {![regexp {^via[1-4]$} $layer] || ($x2 - $x1 > 1.42 && $y2 - $y1 > 1.42)} { return [list $x1 $y1 $x2 $y2] }
    foreach {a b} {x1 x2 y1 y2} {
        set d [expr {[set $b] - [set $a]}]
        if {$d <= 0.2 + 1e-6} continue
        set n [expr {int(floor(($d + 0.21) / 0.41 + 1e-6))}]
        set m [expr {floor(($d - ($n * 0.41 - 0.21)) / 2.0 / 0.005 + 1e-6) * 0.005}]
        set $a [expr {[set $a] + $m}]; set $b [expr {[set $b] - $m}]
    }
    return [list $x1 $y1 $x2 $y2]
}
proc obuf::draw {} {
    variable cells; variable shapes; variable spines; variable track; variable tspan
    variable shift; variable labels; variable WW
    foreach c $cells {
        lassign $c kind inst gp x y tier
        lassign $gp model params
        if {$tier eq "P"} { set y [expr {$y - $shift}] }
        box [snap $x] [snap $y] [snap $x] [snap $y]
        magic::gencell sg13g2::$model $inst {*}$params
    }
    foreach s $shapes {
        lassign $s layer net x1 y1 x2 y2 tier
        if {$tier eq "P"} { set y1 [expr {$y1 - $shift}]; set y2 [expr {$y2 - $shift}] }
        box {*}[lmap v [cutarea $layer $x1 $y1 $x2 $y2] { snap $v }]
        paint $layer
    }
    # spines to their tracks, then the tracks
    foreach s $spines {
        lassign $s net x w tier ys
        set h [expr {$w / 2.0}]
        set ty $track($net)
        if {$tier eq "P"} {
            set yt [expr {[tcl::mathfunc::max {*}$ys] - $shift}]
            set ya [expr {$ty - $h}]; set yb [expr {$yt + $h}]
        } else {
            set yt [tcl::mathfunc::min {*}$ys]
            set ya [expr {$yt - $h}]; set yb [expr {$ty + $h}]
        }
        box [snap [expr {$x - $h}]] [snap $ya] [snap [expr {$x + $h}]] [snap $yb]; paint metal4
        set hv [expr {$w > 0.5 ? 0.6 : 0.1}]
        box {*}[lmap v [cutarea via3 [expr {$x - $hv}] [expr {$ty - $hv}] [expr {$x + $hv}] [expr {$ty + $hv}]] { snap $v }]; paint via3
    }
    foreach net [array names tspan] {
        lassign $tspan($net) xa xb
        set h [expr {$net eq "OUT" ? $WW / 2.0 : 0.19}]
        box [snap [expr {$xa - $h}]] [snap [expr {$track($net) - $h}]] [snap [expr {$xb + $h}]] [snap [expr {$track($net) + $h}]]
        paint metal3
    }
    # net names on the tracks (not ports): readable extractions, and the
    # planted faults find their place by them
    variable pins
    foreach net [lsort [array names tspan]] {
        if {$net in $pins} continue
        set xb [lindex $tspan($net) 1]; set y $track($net)
        box [snap [expr {$xb - 0.3}]] [snap [expr {$y - 0.15}]] [snap $xb] [snap [expr {$y + 0.15}]]
        label $net c metal3
    }
    foreach l [lsort -integer -index 1 $labels] {
        lassign $l name idx layer x1 y1 x2 y2
        box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
        label $name c $layer
        port make $idx
    }
}

# ---- dummies in the netlist ---------------------------------------------------------
# The dummy fingers (gate, drain, source, bulk on the block's rail) are real
# transistors to both LVS tools here: the KLayout deck keeps them (their
# terminals meet only in the top cell, after the deck's purge) and so does
# netgen. The netlist must list them, one line per type and length (the deck
# and netgen merge parallel devices of equal L, so one line each keeps the
# device counts equal). They are written to dummies.spice; when the netlist has
# XDUM lines they must be exactly these.
proc obuf::dummy_lines {} {
    variable unit; variable dev
    set fing [dict create]
    foreach inst [lsort [array names unit]] {
        set u $unit($inst)
        if {[dict get $u dev] ne "DUM"} continue
        set k [list [dict get $u type] [dict get $u l]]
        dict lappend fing $k [expr {[dict get $u wf] * [dict get $u nf]}]
    }
    set lines {}
    foreach k [lsort [dict keys $fing]] {
        lassign $k type l
        set ws [dict get $fing $k]
        set w [expr [join $ws +]]
        set rail [expr {$type eq "p" ? "VDD" : "VSS"}]
        set name [format "XDUM%s%s" [string toupper [string index $type 0]] [string map {. p} [format %g $l]]]
        lappend lines [format "%s %s %s %s %s %s w=%gu l=%gu ng=%d m=1" $name $rail $rail $rail $rail [model $type] $w $l [llength $ws]]
    }
    set f [open dummies.spice w]
    puts $f "* dummy fingers drawn by layout/obuf.tcl: these lines belong in netlist/obuf.spice"
    puts $f [join $lines \n]
    close $f
    # the netlist's XDUM lines, if any, must be these
    set have {}
    foreach n [lsort [array names dev XDUM*]] {
        set d $dev($n)
        lappend have [format "%s %s %s w=%gu l=%gu ng=%d m=1" $n [join [dict get $d nodes]] [dict get $d model] [dict get $d w] [dict get $d l] [dict get $d ng]]
    }
    if {[llength $have] && [lsort $have] ne [lsort $lines]} {
        fail "netlist dummies {$have} differ from the drawn ones {$lines}"
    }
    puts "obuf.tcl: [llength $lines] dummy lines (dummies.spice)[expr {[llength $have] ? {, as in the netlist} : {; the netlist has none yet}}]"
}

# ---- run -------------------------------------------------------------------------
if {[info commands magic::gencell] ne ""} {
    obuf::build
    obuf::draw
    obuf::dummy_lines
}
