# bias.tcl: layout of the bias block (netlist/bias.spice) in two versions:
#   bias_ring1  single guard ring: P+ (VSS) around the NMOS bank, N+ (VDD) around the PMOS bank
#   bias_ring2  double guard ring: P+ inside N+ around the NMOS bank, N+ inside P+ around the PMOS bank
# One script; the ring style is its parameter, read from the cell name (env CELL,
# set by scripts/mag_build.tcl; "bias_ring<N>"). Sourced inside Magic with the
# top cell loaded and `units microns`; sizes in um on the 5 nm grid.
#
# Floorplan (x right, y up):
#   | risers |  NMOS core row: MS3 MS2 MN1 MN2 MN3 (kit rings), gates up        | R1..R4 |
#   | M4:    |  channel: M3 tracks, one per net                                 | rppd   |
#   | VSS    |  PMOS core row: MP1 MP2 MP3 MS1 (kit rings), gates down          | (1x37) |
#   | VDD    |  VDD rail (M1)                                                   |        |
#   | nd pd  |  bank: VSS bus, NMOS row in its ring(s), NMOS drain buses,
#   |        |        PMOS drain buses, PMOS row in its ring(s), VDD bus
#
# The bank: every finger its own kit device cell (nf 1, no ring of its own),
# named as in the netlist (NA1, NB2, ...), in the order of layout/pattern.tcl,
# one unit measured and then placed on a pitch. Drains go up (NMOS) or down
# (PMOS) on Metal2 to the drain buses (Metal3, one per net); which bus a finger
# drains into is one via2, so the order is in the wiring, not only in the names.
# Sources go the other way to the rail bus. The guard rings are drawn here:
# a diffusion frame with discrete contacts (taps) every ring_tap um under a
# continuous Metal1 frame, tied to its rail.

namespace eval bias {
    variable here [file dirname [file normalize [info script]]]
    variable W3 0.38;      # M3/M4 wire and via pad width (< 0.39: no wide-metal rules)
    # guard ring: diffusion width, Metal1 width, tap (contact) size and pitch,
    # clearance from the bank fingers to the inner ring (the nested rings' gap,
    # 1.3 um, is set by the wells: NW.e1 0.62 enclosure of the N+ ring plus
    # NW.f1 0.62 from the nwell to the P+ ring, both inside ThickGateOx)
    variable ring_dw 0.36
    variable ring_mw 0.26
    variable ring_tap 1.0
    variable ring_cl 1.0
    variable dev;          # per core device: dict of geometry (as ota2's procs keep it)
    variable arr;          # per bank array: dict of geometry
}
source [file join $bias::here pattern.tcl]

proc bias::snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc bias::rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
    paint $layer
}

# ---- vias and wires (pads 0.38 square, cut 0.19 in a 0.2 box) ---------------
proc bias::pad {layer x y {h 0.19}} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
proc bias::via {n x y} {
    pad metal$n $x $y
    pad metal[expr {$n + 1}] $x $y
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc bias::stack {x y a b} { for {set n $a} {$n < $b} {incr n} { via $n $x $y } }
proc bias::hwire {layer y x1 x2 {w 0.38}} { rect $layer [expr {$x1 - $w/2}] [expr {$y - $w/2}] [expr {$x2 + $w/2}] [expr {$y + $w/2}] }
proc bias::vwire {layer x y1 y2 {w 0.38}} { rect $layer [expr {$x - $w/2}] [expr {$y1 - $w/2}] [expr {$x + $w/2}] [expr {$y2 + $w/2}] }
# M4 vertical with a via3 onto M3 at each end
proc bias::drop {x y1 y2} { vwire metal4 $x $y1 $y2; via 3 $x $y1; via 3 $x $y2 }

# pin label with an area, as a numbered port (the order of .subckt bias)
proc bias::pin {name idx layer x y} {
    box [snap [expr {$x - 0.15}]] [snap [expr {$y - 0.15}]] [snap [expr {$x + 0.15}]] [snap [expr {$y + 0.15}]]
    label $name c $layer
    port make $idx
}
# a net name on internal metal (not a port): extraction and LVS name the net by it
proc bias::netlabel {name layer x y} {
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
}

# ---- guard ring ------------------------------------------------------------
# A frame whose diffusion's inner edge is the rectangle x1 y1 x2 y2. dtype/ctype:
# hvpsd/hvpsc (P+, substrate tie) or hvnsd/hvnsc (N+, well tie). Taps every
# ring_tap um along each side, centred, the corners included. Returns the outer
# edge {x1 y1 x2 y2} of the diffusion and the centre line of the frame.
proc bias::ring {dtype ctype x1 y1 x2 y2} {
    variable ring_dw; variable ring_mw; variable ring_tap
    set d $ring_dw
    set X1 [expr {$x1 - $d}]; set Y1 [expr {$y1 - $d}]; set X2 [expr {$x2 + $d}]; set Y2 [expr {$y2 + $d}]
    foreach {a b c e} [list $X1 $Y1 $X2 $y1  $X1 $y2 $X2 $Y2  $X1 $y1 $x1 $y2  $x2 $y1 $X2 $y2] {
        rect $dtype $a $b $c $e
    }
    # centre line and Metal1 frame
    set cx1 [expr {$x1 - $d/2}]; set cy1 [expr {$y1 - $d/2}]; set cx2 [expr {$x2 + $d/2}]; set cy2 [expr {$y2 + $d/2}]
    set m [expr {$ring_mw / 2}]
    rect metal1 [expr {$cx1 - $m}] [expr {$cy1 - $m}] [expr {$cx2 + $m}] [expr {$cy1 + $m}]
    rect metal1 [expr {$cx1 - $m}] [expr {$cy2 - $m}] [expr {$cx2 + $m}] [expr {$cy2 + $m}]
    rect metal1 [expr {$cx1 - $m}] [expr {$cy1 - $m}] [expr {$cx1 + $m}] [expr {$cy2 + $m}]
    rect metal1 [expr {$cx2 - $m}] [expr {$cy1 - $m}] [expr {$cx2 + $m}] [expr {$cy2 + $m}]
    # taps: n+1 along each side at an equal pitch no larger than ring_tap
    foreach {a b len horiz} [list $cx1 $cy1 [expr {$cx2 - $cx1}] 1  $cx1 $cy2 [expr {$cx2 - $cx1}] 1 \
                                 $cx1 $cy1 [expr {$cy2 - $cy1}] 0  $cx2 $cy1 [expr {$cy2 - $cy1}] 0] {
        set n [expr {int(ceil($len / $ring_tap))}]
        for {set i 0} {$i <= $n} {incr i} {
            set t [expr {$len * $i / double($n)}]
            # the centre on the grid first: edges snapped one by one could leave a
            # 0.16 x 0.155 contact (Cnt.a), which Magic writes to GDS as no cut at all
            set x [snap [expr {$horiz ? $a + $t : $a}]]; set y [snap [expr {$horiz ? $b : $b + $t}]]
            rect $ctype [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
        }
    }
    return [list [list $X1 $Y1 $X2 $Y2] [list $cx1 $cy1 $cx2 $cy2]]
}

# ---- the bank --------------------------------------------------------------
# One finger: the kit's device cell, nf 1, no ring, no gate via (the gate bar
# is drawn here), source/drain vias to Metal2 columns.
proc bias::finger {name model w l x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$model $name w $w l $l nf 1 guard 0 viagate 0 viasrc 100 viadrn 100
}

# Device-relative geometry of a finger (origin: left edge of the diffusion,
# bottom edge of the lower gate contact), as the kit generator draws nf 1:
# diffusion strips 0.34 wide, gate from x 0.34 to 0.34+l and y 0.37 to 0.37+w,
# Metal2 columns 0.2 wide at x 0.05 and l+0.43 from y 0.40 to w+0.34, gate
# contact Metal1 bars at y 0.07..0.23 (low) and w+0.51..w+0.67 (high), x 0.36..l+0.32.
# The cell's own box may hold more (nwell round a PMOS): the device sits in its middle.
proc bias::array_build {key pattern yb dir} {
    variable arr; variable ring_cl; variable ring_dw
    set spec [dict get $::bank_arrays $key]
    dict with spec {}
    set ring [dict get $arr(style) ring]
    # measure one unit: place it, read its box, take it away again
    finger ${key}_unit $model $w $l 0 0
    select cell ${key}_unit
    lassign [box values] ux1 uy1 ux2 uy2
    delete
    set devw [expr {$l + 0.68}]; set devh [expr {$w + 0.74}]
    set offx [expr {(($ux2 - $ux1) - $devw) / 2.0}]; set offy [expr {(($uy2 - $uy1) - $devh) / 2.0}]
    if {abs($offy - ($key eq "P" ? 0.25 : 0)) > 0.006} { error "bias.tcl: $key unit is [expr {$uy2 - $uy1}] um tall, device $devh (generator changed?)" }
    # pitch: device width plus a gap that keeps diffusion (0.21) and Metal2 (0.21)
    # of neighbouring fingers apart with room
    set pitch [snap [expr {$devw + 0.52}]]
    set x0 [dict get $arr(style) x0]
    # device box of the row: left edge of finger 0 .. right edge of the last one
    set n [llength $pattern]
    set X0 $x0; set X1 [expr {$x0 + ($n - 1) * $pitch + $devw}]
    set Y0 $yb; set Y1 [expr {$yb + $devh}]
    set count [dict create]
    set fingers {}
    for {set i 0} {$i < $n} {incr i} {
        set d [lindex $pattern $i]
        dict incr count $d
        set name $key$d[dict get $count $d]
        set xd [expr {$x0 + $i * $pitch}]
        finger $name $model $w $l [expr {$xd - $offx}] [expr {$yb - $offy}]
        lappend fingers [list $name $d $xd]
    }
    dict set arr($key) fingers $fingers
    foreach v {X0 X1 Y0 Y1 devw devh pitch w l dir rail gate drains} { dict set arr($key) $v [set $v] }
    # rings: inner (same polarity as the rail: P+ for NMOS, N+ for PMOS), then
    # in the double version the other polarity outside it
    set inner [expr {$key eq "N" ? {hvpsd hvpsc VSS} : {hvnsd hvnsc VDD}}]
    set outer [expr {$key eq "N" ? {hvnsd hvnsc VDD} : {hvpsd hvpsc VSS}}]
    set ix1 [expr {$X0 - $ring_cl}]; set iy1 [expr {$Y0 - $ring_cl}]
    set ix2 [expr {$X1 + $ring_cl}]; set iy2 [expr {$Y1 + $ring_cl}]
    lassign [ring {*}[lrange $inner 0 1] $ix1 $iy1 $ix2 $iy2] edge centre
    set rings [list [list {*}$inner $edge $centre]]
    if {$ring == 2} {
        set g [dict get $arr(style) gap$key]
        lassign $edge ex1 ey1 ex2 ey2
        lassign [ring {*}[lrange $outer 0 1] [expr {$ex1 - $g}] [expr {$ey1 - $g}] [expr {$ex2 + $g}] [expr {$ey2 + $g}]] edge2 centre2
        lappend rings [list {*}$outer $edge2 $centre2]
        set edge $edge2
    }
    dict set arr($key) rings $rings
    dict set arr($key) outer $edge
    # wells: the PMOS bank and its inner N+ ring in one nwell (0.62 past the
    # ring's diffusion: NW.e1, and past the P+ fingers: NW.c1); the NMOS bank's
    # outer N+ ring in a ring of nwell
    set ne 0.62
    if {$key eq "P"} {
        lassign [lindex $rings 0 3] a b c e
        rect nwell [expr {$a - $ne}] [expr {$b - $ne}] [expr {$c + $ne}] [expr {$e + $ne}]
    } elseif {$ring == 2} {
        lassign [lindex $rings 1 3] a b c e
        # a frame from 0.62 outside the ring's diffusion to 0.62 inside it (NW.e1)
        set o [expr {$ring_dw + $ne}]
        foreach {p q r s} [list $a $b $c [expr {$b + $o}]  $a [expr {$e - $o}] $c $e \
                               $a $b [expr {$a + $o}] $e  [expr {$c - $o}] $b $c $e] {
            rect nwell [expr {$p - ($p == $a ? $ne : 0)}] [expr {$q - ($q == $b ? $ne : 0)}] \
                       [expr {$r + ($r == $c ? $ne : 0)}] [expr {$s + ($s == $e ? $ne : 0)}]
        }
    }
}

# Wiring of one array. dir +1: drain buses above the row (NMOS), -1: below (PMOS).
# Returns nothing; bus positions are kept in arr(KEY).
proc bias::array_wire {key} {
    variable arr
    dict with arr($key) {}
    set gbar [expr {$dir > 0 ? $Y0 + $w + 0.59 : $Y0 + 0.15}];   # gate contact bar centre (the side facing the buses)
    set coltop [expr {$Y0 + $w + 0.34}]; set colbot [expr {$Y0 + 0.40}]
    lassign $outer ox1 oy1 ox2 oy2
    # drain buses: in the order of the drains dict, nearest the ring first
    set dnets {}
    foreach {d net} $drains { lappend dnets $net }
    set busy [dict create]
    set k 1
    foreach net $dnets {
        dict set busy $net [expr {$dir > 0 ? $oy2 + 0.8 * $k : $oy1 - 0.8 * $k}]
        incr k
    }
    set lastbus [expr {$dir > 0 ? $oy2 + 0.8 * [llength $dnets] : $oy1 - 0.8 * [llength $dnets]}]
    # rail bus beyond the rings on the other side; the double version's tie line
    # for the outer ring beyond that
    set railbus [expr {$dir > 0 ? $oy1 - 0.8 : $oy2 + 0.8}]
    set tiebus  [expr {$dir > 0 ? $oy1 - 1.6 : $oy2 + 1.6}]
    dict set arr($key) busy $busy
    dict set arr($key) railbus $railbus
    dict set arr($key) tiebus $tiebus
    set xl [expr {$ox1 - 0.3}]; set xr [expr {$ox2 + 0.3}]
    dict set arr($key) xl $xl
    dict set arr($key) xr $xr
    # gate bar across the active fingers (not the dummies)
    set act [lsearch -all -inline -not -index 1 $fingers X]
    set gx1 [expr {[lindex $act 0 2] + 0.36}]; set gx2 [expr {[lindex $act end 2] + $l + 0.32}]
    rect metal1 $gx1 [expr {$gbar - 0.08}] $gx2 [expr {$gbar + 0.08}]
    # inner ring centre line (same rail as the sources)
    lassign [lindex $rings 0 4] rx1 ry1 rx2 ry2
    set rside [expr {$dir > 0 ? $ry1 : $ry2}];    # the inner ring side the sources cross
    foreach f $fingers {
        lassign $f name d xd
        set xdr [expr {$xd + 0.15}];        # left column: drain
        set xsr [expr {$xd + $l + 0.53}];   # right column: source
        if {$d eq "X"} {
            # dummy: both columns to the rail bus, gate to the inner ring
            foreach x [list $xdr $xsr] { rail_column $x $dir $coltop $colbot $railbus $rside }
            set xg [expr {$xd == [lindex $fingers 0 2] ? $rx1 : $rx2}]
            set xe [expr {$xd == [lindex $fingers 0 2] ? $xd + 0.36 : $xd + $l + 0.32}]
            rect metal1 $xg [expr {$gbar - 0.08}] $xe [expr {$gbar + 0.08}]
            continue
        }
        set net [dict get $drains $d]
        # drain column to the last bus, via2 onto the finger's own bus
        if {$dir > 0} { vwire metal2 $xdr $coltop $lastbus 0.2 } else { vwire metal2 $xdr $lastbus $colbot 0.2 }
        via 2 $xdr [dict get $busy $net]
        rail_column $xsr $dir $coltop $colbot $railbus $rside
        # the diode's gate: via1 on the gate bar above the finger's centre, Metal2 to its bus
        if {$d eq "A"} {
            set xc [expr {$xd + 0.34 + $l / 2.0}]
            via 1 $xc $gbar
            vwire metal2 $xc $gbar [dict get $busy $net] 0.2
            via 2 $xc [dict get $busy $net]
        }
    }
    # buses span the array and run left to the risers
    set xbl [dict get $arr(style) xbus]
    foreach net $dnets { hwire metal3 [dict get $busy $net] $xbl $xr }
    hwire metal3 $railbus $xbl $xr
    # ring ties: inner ring at both bottom/top corners through a Metal2 stub to the rail bus
    foreach x [list $rx1 $rx2] {
        via 1 $x $rside
        vwire metal2 $x $rside $railbus 0.38
        via 2 $x $railbus
    }
    if {[llength $rings] == 2} {
        lassign [lindex $rings 1 4] qx1 qy1 qx2 qy2
        set oside [expr {$dir > 0 ? $qy1 : $qy2}]
        hwire metal3 $tiebus $xbl $xr
        foreach x [list $qx1 $qx2] {
            via 1 $x $oside
            vwire metal2 $x $oside $tiebus 0.38
            via 2 $x $tiebus
        }
    }
}
# a source (or dummy) column: Metal2 from the finger to the rail bus, via1 onto
# the inner ring where it crosses it, via2 onto the rail bus
proc bias::rail_column {x dir coltop colbot railbus rside} {
    if {$dir > 0} { vwire metal2 $x $railbus $colbot 0.2 } else { vwire metal2 $x $coltop $railbus 0.2 }
    via 1 $x $rside
    via 2 $x $railbus
}


# ---- the core: kit device cells with their own rings (as ota2 draws them) ----
# MOS from the kit generator; w is the netlist's total width. Bbox formulas are
# the generator's: finger pitch l+0.38, width nf*pitch+1.02, height w/nf+1.18,
# the ring centred on the box edge (neighbours abut and share it).
proc bias::mos {name type w l nf x0 y0 gate} {
    variable dev
    set wf [expr {$w / double($nf)}]
    box [snap $x0] [snap $y0] [snap $x0] [snap $y0]
    magic::gencell sg13g2::$type $name w $wf l $l nf $nf guard 1 conn_gates 1 viagate 0 viasrc 90 viadrn 90
    set p [expr {$l + 0.38}]
    set bw [expr {$nf * $p + 1.02}]; set bh [expr {$wf + 1.18}]
    set dev($name) [dict create cx [expr {$x0 + $bw / 2.0}] cy [expr {$y0 + $bh / 2.0}] p $p nf $nf wf $wf \
                        gate $gate bw $bw bh $bh x0 $x0 y0 $y0]
    check_bbox $name $bw $bh
}
# rppd (bar 0) standing; heads at +-(l/2+0.24) from the centre
proc bias::res {name w l x0 y0} {
    variable dev
    box [snap $x0] [snap $y0] [snap $x0] [snap $y0]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    set bw [expr {$w + 1.12}]; set bh [expr {$l + 1.98}]
    set dev($name) [dict create cx [expr {$x0 + $bw / 2.0}] cy [expr {$y0 + $bh / 2.0}] \
                        head [expr {$l / 2.0 + 0.24}] bw $bw bh $bh x0 $x0 y0 $y0]
    check_bbox $name $bw $bh
}
proc bias::check_bbox {name bw bh} {
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] a b c d
    if {abs(($c - $a) - $bw) > 0.006 || abs(($d - $b) - $bh) > 0.006} {
        error "bias.tcl: $name box [expr {$c - $a}] x [expr {$d - $b}], expected $bw x $bh (generator changed?)"
    }
}
proc bias::dv {name key} { variable dev; return [dict get $dev($name) $key] }
# x of finger column i (0..nf): even columns drains, odd ones sources
proc bias::col {name i} { expr {[dv $name cx] + ($i - [dv $name nf] / 2.0) * [dv $name p]} }
proc bias::yrel {name dy} { expr {[dv $name cy] + $dy} }
proc bias::ygate {name} { yrel $name [expr {[dv $name gate] * ([dv $name wf] / 2.0 + 0.22)}] }
# via2 onto one finger's Metal2 column (Metal2 grown 0.1 past the via)
proc bias::colpin {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    via 2 $x $y
}
# Metal3 strap over the drain (parity 0) or source (1) columns at height y
proc bias::strap {name parity y} {
    set xs {}
    for {set i $parity} {$i <= [dv $name nf]} {incr i 2} { set x [col $name $i]; colpin $x $y; lappend xs $x }
    hwire metal3 $y [lindex $xs 0] [lindex $xs end]
    return $xs
}
# gate: via1 + via2 on the gate contact bar at x (Metal1 widened, Metal2 pad)
proc bias::gatepin {name x} {
    set y [ygate $name]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    via 2 $x $y
    return $y
}
proc bias::headpin {name side} {
    set x [dv $name cx]; set y [yrel $name [expr {$side * [dv $name head]}]]
    via 2 $x $y
    return [list $x $y]
}
# Metal1 stubs 0.2 wide from a rail to a ring, every ~4 um along a device
proc bias::stubs {name y1 y2} {
    set n [expr {max(1, int([dv $name bw] / 4.0))}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {[dv $name cx] + ($i - ($n - 1) / 2.0) * ([dv $name bw] - 1.0) / max(1, $n)}]
        rect metal1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# The core below the bank. x0: left end of the rows; returns the top of the VDD rail.
proc bias::core {x0} {
    variable dev; variable trk
    set yN 1.5
    set gap 0.33;     # rail to ring: 0.08 ring half-width + 0.25 (a rail merged into a ring makes it wide metal)
    # NMOS row, gates up: MS3 alone (another height, 1 um off), then MS2 MN1 MN2 MN3 abutted
    mos MS3 sg13_hv_nmos 1 2 1 $x0 $yN 1
    set x [expr {$x0 + [dv MS3 bw] + 1.0}]
    foreach {n w l nf} {MS2 4 1 1  MN1 4 4 1  MN2 32 4 8  MN3 4 4 1} {
        mos $n sg13_hv_nmos $w $l $nf $x $yN 1; set x [expr {$x + [dv $n bw]}]
    }
    set xNend $x
    # channel tracks (Metal3), bottom to top
    set t [expr {$yN + [dv MN1 bh] + 1.0}]
    foreach net {nbn vbp xs nr pd nd} { set trk($net) $t; set t [expr {$t + 1.1}] }
    # PMOS row, gates down: MP1 MP2 MP3 abutted, MS1 after them
    set yP [expr {$t + 0.2}]
    set x $x0
    foreach n {MP1 MP2 MP3} { mos $n sg13_hv_pmos 8 4 2 $x $yP -1; set x [expr {$x + [dv $n bw]}] }
    # rings of unequal height do not abut (their contact bars overlap: CntB):
    # 1 um apart, the nwell filled between them
    set x [expr {$x + 1.0}]
    mos MS1 sg13_hv_pmos 0.5 20 1 $x [expr {$yP + [dv MP1 bh] - 1.68}] -1
    rect nwell [expr {$x - 1.2}] [dv MS1 y0] [expr {$x + 0.2}] [expr {[dv MS1 y0] + 1.68}]
    set xPend [expr {$x + [dv MS1 bw]}]
    # resistors right of the rows, abutted (their rings merge), R1 first
    set xr [expr {max($xNend, $xPend) + 1.0}]
    for {set i 1} {$i <= 8} {incr i} { res R$i 1 18.5 $xr $yN; set xr [expr {$xr + [dv R$i bw]}] }
    set xend $xr
    # rails (Metal1), 0.33 off the rings, narrow stubs to them
    set yV0 [expr {$yP + [dv MP1 bh]}]
    rect metal1 0 0 $xend [expr {$yN - $gap}]
    foreach n {MS3 MS2 MN1 MN2 MN3 R1 R2 R3 R4 R5 R6 R7 R8} { stubs $n [expr {$yN - $gap}] $yN }
    set yVt [expr {$yV0 + $gap + 1.2}]
    rect metal1 [expr {$x0 - 0.08}] [expr {$yV0 + $gap}] [expr {$xPend + 0.08}] $yVt
    foreach n {MP1 MP2 MP3 MS1} { stubs $n $yV0 [expr {$yV0 + $gap}] }
    set yVSS [expr {($yN - $gap) / 2.0}]
    set yVDD [expr {($yV0 + $gap + $yVt) / 2.0}]
    dict set dev(core) yVSS $yVSS
    dict set dev(core) yVDD $yVDD
    dict set dev(core) top $yVt
    dict set dev(core) right $xend

    # --- NMOS row ---
    # MS3: drain vbp, gate xs, source VSS
    set y [yrel MS3 0]
    colpin [col MS3 0] $y; drop [col MS3 0] $y $trk(vbp)
    set xg [dv MS3 cx]; drop $xg [gatepin MS3 $xg] $trk(xs)
    colpin [col MS3 1] $y; drop [col MS3 1] $y $yVSS; stack [col MS3 1] $yVSS 1 3
    # nbn gates: MS2, MN1 (diode), MN2, MN3 on one Metal3 bar
    set yg [gatepin MS2 [dv MS2 cx]]
    foreach {n c} {MN1 0.5 MN2 1 MN3 0.5} { gatepin $n [expr {[col $n 0] + $c * [dv $n p]}] }
    hwire metal3 $yg [dv MS2 cx] [expr {[col MN3 0] + 0.5 * [dv MN3 p]}]
    # the bar joins the track through MN1's drain drop (diode), a via3 where it crosses
    set ygN $yg
    # MS2: drain xs (up), source VSS
    set yu [yrel MS2 1.0]; set yd [yrel MS2 -1.0]
    colpin [col MS2 0] $yu; drop [col MS2 0] $yu $trk(xs)
    colpin [col MS2 1] $yd; drop [col MS2 1] $yd $yVSS; stack [col MS2 1] $yVSS 1 3
    # MN1 diode: drain nbn (to the gate bar through a via drop on the track), source VSS
    colpin [col MN1 0] $yu; drop [col MN1 0] $yu $trk(nbn); via 3 [col MN1 0] $ygN
    colpin [col MN1 1] $yd; drop [col MN1 1] $yd $yVSS; stack [col MN1 1] $yVSS 1 3
    # MN2: drains vbp, sources nr
    set xs [strap MN2 0 $yu]
    drop [lindex $xs 2] $yu $trk(vbp)
    set xs [strap MN2 1 $yd]
    drop [lindex $xs 1] $yd $trk(nr)
    # MN3: drain pd, source VSS
    colpin [col MN3 0] $yu; drop [col MN3 0] $yu $trk(pd)
    colpin [col MN3 1] $yd; drop [col MN3 1] $yd $yVSS; stack [col MN3 1] $yVSS 1 3

    # --- PMOS row (gates at the bottom) ---
    # gates vbp on one bar: MP1 MP2 MP3
    set yg [gatepin MP1 [col MP1 1]]
    foreach n {MP2 MP3} { gatepin $n [col $n 1] }
    hwire metal3 $yg [col MP1 1] [col MP3 1]
    drop [col MP2 1] $yg $trk(vbp)
    set yu [yrel MP1 1.0]; set yd [yrel MP1 -0.6]
    # drain drops: MP1's from its right drain column (its left one is in line
    # with MS3's vbp drop below), the others from the left
    foreach {n net c} {MP1 nbn end MP2 vbp 0 MP3 nd 0} {
        set xs [strap $n 0 $yd]
        drop [lindex $xs $c] $yd $trk($net)
        set xs [strap $n 1 $yu]
        drop [lindex $xs 0] $yu $yVDD; stack [lindex $xs 0] $yVDD 1 3
    }
    # MS1: drain xs, source VDD, gate VSS (down the side of the NMOS row's end)
    set y [yrel MS1 0]
    colpin [col MS1 0] $y; drop [col MS1 0] $y $trk(xs)
    colpin [col MS1 1] $y; drop [col MS1 1] $y $yVDD; stack [col MS1 1] $yVDD 1 3
    set xg [expr {[col MS1 1] - 1.0}]
    drop $xg [gatepin MS1 $xg] $yVSS; stack $xg $yVSS 1 3

    # --- resistors: R1 bottom is nr; then top-top, bottom-bottom pairs; R8 bottom to VSS ---
    lassign [headpin R1 -1] x y
    hwire metal3 $y $x [expr {$x + 0.0}]
    drop $x $y $trk(nr)
    for {set i 1} {$i < 8} {incr i} {
        set side [expr {$i % 2 ? 1 : -1}]
        lassign [headpin R$i $side] xa ya
        lassign [headpin R[expr {$i + 1}] $side] xb yb
        hwire metal3 $ya $xa $xb
    }
    set x [dv R8 cx]
    rect metal1 [expr {$x - 0.3}] [expr {[dv R8 y0]}] [expr {$x + 0.3}] [yrel R8 [expr {-[dv R8 head]}]]

    # --- channel tracks: span each net's drops ---
    hwire metal3 $trk(nbn) [col MN1 0] [lindex [strap_x MP1 0] end]
    hwire metal3 $trk(vbp) [col MS3 0] [col MP2 1]
    hwire metal3 $trk(vbp) [col MS3 0] [lindex [strap_x MN2 0] 2]
    hwire metal3 $trk(xs) [dv MS3 cx] [col MS1 0]
    hwire metal3 $trk(nr) [lindex [strap_x MN2 1] 1] [dv R1 cx]
    hwire metal3 $trk(pd) [dict get $::bias::arr(style) xpd] [col MN3 0]
    hwire metal3 $trk(nd) [dict get $::bias::arr(style) xnd] [lindex [strap_x MP3 0] 0]
    return $yVt
}
proc bias::strap_x {name parity} {
    set xs {}
    for {set i $parity} {$i <= [dv $name nf]} {incr i 2} { lappend xs [col $name $i] }
    return $xs
}

# ---- the cell ----------------------------------------------------------------
proc bias::build {ring} {
    variable arr; variable ring_cl; variable ring_dw; variable trk
    # risers (Metal4, left of everything): VSS, VDD, nd, pd
    set arr(style) [dict create ring $ring x0 8.0 xbus 0.5 gapN 1.3 gapP 1.3 \
                        xvss 1.0 xvdd 1.9 xnd 2.8 xpd 3.7]
    set s $arr(style)
    # the core at the bottom
    set ytop [core 5.5]
    # NMOS bank: its rail bus (and the double ring's tie line) 1 um above the core
    set below [expr {$ring_cl + $ring_dw + ($ring == 2 ? [dict get $s gapN] + $ring_dw + 1.6 : 0.8)}]
    set yN [expr {$ytop + 1.0 + $below}]
    array_build N $::bank_pattern $yN 1
    array_wire N
    # PMOS row above: its lowest drain bus 1 um above the NMOS's top one
    set ntop [tcl::mathfunc::max {*}[dict values [dict get $arr(N) busy]]]
    set nb [expr {[llength [dict get $::bank_arrays P drains]] / 2}]
    set rings [expr {$ring_cl + $ring_dw + ($ring == 2 ? [dict get $s gapP] + $ring_dw : 0)}]
    set yP [expr {$ntop + 1.0 + 0.8 * $nb + $rings}]
    array_build P $::bank_pattern $yP -1
    array_wire P

    # risers: Metal4 verticals, a via3 wherever their net's Metal3 crosses
    set core $::bias::dev(core)
    riser [dict get $s xvss] [list [dict get $core yVSS] [dict get $arr(N) railbus] \
        {*}[expr {$ring == 2 ? [list [dict get $arr(P) tiebus]] : {}}]] 1
    riser [dict get $s xvdd] [list [dict get $core yVDD] [dict get $arr(P) railbus] \
        {*}[expr {$ring == 2 ? [list [dict get $arr(N) tiebus]] : {}}]] 1
    riser [dict get $s xnd] [list $trk(nd) [dict get $arr(N) busy nd]] 0
    riser [dict get $s xpd] [list $trk(pd) [dict get $arr(P) busy pd]] 0
    # the core's VDD rail runs left under its riser
    rect metal1 [expr {[dict get $s xvdd] - 0.4}] [expr {[dict get $core yVDD] - 0.6}] 5.5 [expr {[dict get $core yVDD] + 0.6}]

    # pins, in the order of .subckt bias VDD VSS IN1A IN1B IN2 IP1A IP1B IP2
    pin VDD 1 metal1 [expr {[dict get $s xvdd] - 0.1}] [dict get $core yVDD]
    pin VSS 2 metal1 0.4 [dict get $core yVSS]
    set i 3
    foreach {k nets} {N {IN1A IN1B IN2} P {IP1A IP1B IP2}} {
        foreach net $nets {
            pin $net $i metal3 [expr {[dict get $arr($k) xr] - 0.1}] [dict get $arr($k) busy $net]
            incr i
        }
    }
    # the bank's internal nets by name (the layout check and extraction read them)
    netlabel nd metal3 [expr {[dict get $arr(N) xr] - 0.1}] [dict get $arr(N) busy nd]
    netlabel pd metal3 [expr {[dict get $arr(P) xr] - 0.1}] [dict get $arr(P) busy pd]
}
# a Metal4 riser at x through the heights ys; with rail 1 each end is a full
# stack down to Metal1 at the first height (a rail)
proc bias::riser {x ys rail} {
    set lo [tcl::mathfunc::min {*}$ys]; set hi [tcl::mathfunc::max {*}$ys]
    vwire metal4 $x $lo $hi
    foreach y $ys { via 3 $x $y }
    if {$rail} { stack $x [lindex $ys 0] 1 3 }
}

if {![regexp {_ring([12])$} $::env(CELL) -> ringstyle]} { error "bias.tcl: cell $::env(CELL) is not bias_ring1 or bias_ring2" }
bias::build $ringstyle
