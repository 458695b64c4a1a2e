#!/usr/bin/env tclsh
# metal_width.tcl GDS TOPCELL OUT [-current mA] [-nets "VDD VSS OUT"]
# Checks on the drawn geometry (the GDS stream, flattened here) that the load
# current paths are wide enough for the current-density rules of the kit's
# process spec (SG13G2_os_process_spec.pdf, 2.15 "Maximum Current Densities",
# 11 years at 105 C): Metal2..Metal5 2 mA/um (w > 0.3 um), TopMetal1 15 mA/um,
# Via2..Via4 0.4 mA per via, TopVia1 1.4 mA per via.
#
# A net's path is what its pin label reaches through the route layers Metal3,
# Metal4, Metal5, TopMetal1 and the vias between them (Via3, Via4, TopVia1):
# the wiring that carries the whole load current from the pin to the output
# transistors' straps. (Per-finger Metal1/Metal2 inside a device carries one
# finger's share; bias currents reach the guard rings in Metal1/Metal2 and
# never join this path.) The check fails when
#  - any part of that geometry on a layer is narrower than I/J: every point of
#    it must lie in a rectangle of the geometry at least I/J wide both ways
#    (so a neck, a thin jog or a thin pad on the path fails);
#  - a group of via cuts on the path (cuts closer than 1 um to each other) has
#    fewer than I/(current per via) cuts;
#  - fewer than I/(0.4 mA) Via2 cuts join the path to the devices below.
# Writes OUT with one line per net and layer and "metal_width_pass 0|1"; exit 1
# on a failure, 2 when the file, cell or a pin is missing.
#
# Layer numbers (layer/datatype) are the kit's GDS map: Metal1 8/0 ... TopMetal1 126/0,
# pin texts on datatype 25.

set usage "usage: metal_width.tcl GDS TOPCELL OUT ?-current mA? ?-nets {VDD VSS OUT}?"
if {[llength $argv] < 3} { puts stderr $usage; exit 2 }
lassign $argv gds top out
array set opt {-current 2.2 -nets {VDD VSS OUT}}
foreach {k v} [lrange $argv 3 end] {
    if {![info exists opt($k)]} { puts stderr $usage; exit 2 }
    set opt($k) $v
}
set I $opt(-current)

# kit layers used here: name gds-layer kind current-rule
set layers {
    metal3   30  metal 2.0
    metal4   50  metal 2.0
    metal5   67  metal 2.0
    topmetal1 126 metal 15.0
    via2     29  via   0.4
    via3     49  via   0.4
    via4     66  via   0.4
    topvia1  125 via   1.4
}
foreach {name gl kind j} $layers { set lname($gl) $name; set lkind($name) $kind; set lrule($name) $j }
# which metals a via joins
array set below {via2 metal2 via3 metal3 via4 metal4 topvia1 metal5}
array set above {via2 metal3 via3 metal4 via4 metal5 topvia1 topmetal1}
set routemetals {metal3 metal4 metal5 topmetal1}
set routevias {via3 via4 topvia1}

# ---- the stream (scripts/gds.tcl): the route layers' rectangles, texts, references
set here [file dirname [file normalize [info script]]]
source [file join $here gds.tcl]
if {[catch {gds::read $gds} err]} { puts stderr "metal_width: $err"; exit 2 }
set dbu $gds::dbu
foreach cur [array names gds::shapes] {
    set rects($cur) {}
    foreach s $gds::shapes($cur) {
        lassign $s l dt x1 y1 x2 y2 rect
        if {![info exists lname($l)] || $dt != 0} continue
        if {!$rect} { puts stderr "metal_width: non-rectangular shape on $lname($l) in $cur (not supported)"; exit 2 }
        lappend rects($cur) [list $lname($l) $x1 $y1 $x2 $y2]
    }
    set texts($cur) [lmap t $gds::texts($cur) {list [lindex $t 0] [lindex $t 1] {*}[lrange $t 3 4]}]
    set refs($cur) $gds::refs($cur)
}
if {![info exists rects($top)]} { puts stderr "metal_width: no cell $top in $gds"; exit 2 }

# flatten: mirror about x, rotate by a multiple of 90 degrees, move
proc xform {r el ox oy} {
    lassign $r la x1 y1 x2 y2
    set a [expr {round([dict get $el angle]) % 360}]
    set pts {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        if {[dict get $el mirror]} { set y [expr {-$y}] }
        switch $a {
            0   { set p [list $x $y] }
            90  { set p [list [expr {-$y}] $x] }
            180 { set p [list [expr {-$x}] [expr {-$y}]] }
            270 { set p [list $y [expr {-$x}]] }
            default { puts stderr "metal_width: rotation $a not supported"; exit 2 }
        }
        lappend pts [expr {[lindex $p 0] + $ox}] [expr {[lindex $p 1] + $oy}]
    }
    lassign $pts a1 b1 a2 b2
    return [list $la [expr {min($a1, $a2)}] [expr {min($b1, $b2)}] [expr {max($a1, $a2)}] [expr {max($b1, $b2)}]]
}
proc flat {cell} {
    global rects refs memo
    if {[info exists memo($cell)]} { return $memo($cell) }
    set out $rects($cell)
    foreach r $refs($cell) {
        set sub [flat [dict get $r sname]]
        set xy [dict get $r xy]
        if {[dict get $r kind] eq "sref"} {
            set origins [list [lrange $xy 0 1]]
        } else {
            lassign $xy x0 y0 xc yc xr yr
            set nc [dict get $r cols]; set nr [dict get $r rows]
            set origins {}
            for {set i 0} {$i < $nc} {incr i} {
                for {set j 0} {$j < $nr} {incr j} {
                    lappend origins [list [expr {$x0 + $i * ($xc - $x0) / $nc + $j * ($xr - $x0) / $nr}] \
                                          [expr {$y0 + $i * ($yc - $y0) / $nc + $j * ($yr - $y0) / $nr}]]
                }
            }
        }
        foreach o $origins { foreach s $sub { lappend out [xform $s $r {*}$o] } }
    }
    set memo($cell) $out
    return $out
}
set all [flat $top]

# ---- connectivity on the route layers (union-find, bucketed) -----------------
set B [expr {round(2.0e-6 / $dbu)}]
set ids 0
foreach r $all {
    lassign $r la x1 y1 x2 y2
    set id [incr ids]
    set shp($id) $r
    set par($id) $id
    for {set i [expr {$x1 / $B}]} {$i <= $x2 / $B} {incr i} {
        for {set j [expr {$y1 / $B}]} {$j <= $y2 / $B} {incr j} { lappend bkt($la,$i,$j) $id }
    }
}
proc find {a} {
    global par
    while {$par($a) != $a} { set par($a) $par($par($a)); set a $par($a) }
    return $a
}
proc union {a b} { global par; set a [find $a]; set b [find $b]; if {$a != $b} { set par($a) $b } }
proc touching {la x1 y1 x2 y2} {
    global bkt shp B
    set out {}
    for {set i [expr {$x1 / $B}]} {$i <= $x2 / $B} {incr i} {
        for {set j [expr {$y1 / $B}]} {$j <= $y2 / $B} {incr j} {
            if {![info exists bkt($la,$i,$j)]} continue
            foreach id $bkt($la,$i,$j) {
                lassign $shp($id) l a1 b1 a2 b2
                if {$a1 <= $x2 && $a2 >= $x1 && $b1 <= $y2 && $b2 >= $y1} { lappend out $id }
            }
        }
    }
    return [lsort -unique -integer $out]
}
foreach id [array names shp] {
    lassign $shp($id) la x1 y1 x2 y2
    if {$la in $routemetals} {
        foreach o [touching $la $x1 $y1 $x2 $y2] { union $id $o }
    } elseif {$la in $routevias} {
        # a cut joins the metals it lies on, below and above
        foreach m [list $below($la) $above($la)] {
            foreach o [touching $m [expr {$x1 + 1}] [expr {$y1 + 1}] [expr {$x2 - 1}] [expr {$y2 - 1}]] { union $id $o }
        }
    }
}

# ---- width: every part lies in a rectangle at least w wide both ways ----------
# bands: the union of rects cut at every y edge, each band a list of x intervals
proc bands {rs} {
    set ys {}
    foreach r $rs { lappend ys [lindex $r 1] [lindex $r 3] }
    set ys [lsort -integer -unique $ys]
    set out {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set ya [lindex $ys $k]; set yb [lindex $ys [expr {$k + 1}]]
        set iv {}
        foreach r $rs { lassign $r x1 y1 x2 y2; if {$y1 <= $ya && $y2 >= $yb} { lappend iv [list $x1 $x2] } }
        set m {}
        foreach i [lsort -integer -index 0 $iv] {
            if {[llength $m] && [lindex $i 0] <= [lindex $m end 1]} {
                lset m end 1 [expr {max([lindex $m end 1], [lindex $i 1])}]
            } else { lappend m $i }
        }
        lappend out [list $ya $yb $m]
    }
    return $out
}
proc contains {ivs a b} { foreach i $ivs { if {[lindex $i 0] <= $a && [lindex $i 1] >= $b} { return 1 } }; return 0 }
# maximal rectangles: each band interval grown up and down while contained
proc maxrects {bs} {
    set out {}
    set nb [llength $bs]
    for {set k 0} {$k < $nb} {incr k} {
        lassign [lindex $bs $k] ya yb ivs
        foreach i $ivs {
            lassign $i a b
            set lo $ya; set hi $yb
            for {set u [expr {$k + 1}]} {$u < $nb} {incr u} {
                lassign [lindex $bs $u] ua ub uiv
                if {$ua != $hi || ![contains $uiv $a $b]} break
                set hi $ub
            }
            for {set d [expr {$k - 1}]} {$d >= 0} {incr d -1} {
                lassign [lindex $bs $d] da db div
                if {$db != $lo || ![contains $div $a $b]} break
                set lo $da
            }
            lappend out [list $a $lo $b $hi]
        }
    }
    return [lsort -unique $out]
}
proc narrow_parts {rs w} {
    set hb [bands $rs]
    set T {}; foreach r $rs { lassign $r x1 y1 x2 y2; lappend T [list $y1 $x1 $y2 $x2] }
    set wide {}
    foreach r [maxrects $hb] { lassign $r x1 y1 x2 y2; if {$x2 - $x1 >= $w && $y2 - $y1 >= $w} { lappend wide $r } }
    foreach r [maxrects [bands $T]] { lassign $r y1 x1 y2 x2; if {$x2 - $x1 >= $w && $y2 - $y1 >= $w} { lappend wide [list $x1 $y1 $x2 $y2] } }
    set bad {}
    foreach b $hb {
        lassign $b ya yb ivs
        set cov {}
        foreach r $wide { lassign $r x1 y1 x2 y2; if {$y1 <= $ya && $y2 >= $yb} { lappend cov [list $x1 $x2] } }
        foreach i $ivs {
            lassign $i a b
            set x $a
            foreach c [lsort -integer -index 0 $cov] {
                lassign $c c1 c2
                if {$c2 <= $x || $c1 >= $b} continue
                if {$c1 > $x} { lappend bad [list $x $ya [expr {min($c1, $b)}] $yb] }
                set x [expr {max($x, $c2)}]
                if {$x >= $b} break
            }
            if {$x < $b} { lappend bad [list $x $ya $b $yb] }
        }
    }
    return $bad
}
# groups of via cuts closer than 1 um to each other
proc clusters {rs gap} {
    set n [llength $rs]
    for {set i 0} {$i < $n} {incr i} { set cp($i) $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rs $i] a1 b1 a2 b2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rs $j] c1 d1 c2 d2
            if {$c1 - $a2 < $gap && $a1 - $c2 < $gap && $d1 - $b2 < $gap && $b1 - $d2 < $gap} {
                set ri $i; while {$cp($ri) != $ri} { set ri $cp($ri) }
                set rj $j; while {$cp($rj) != $rj} { set rj $cp($rj) }
                set cp($ri) $rj
            }
        }
    }
    set g [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set r $i; while {$cp($r) != $r} { set r $cp($r) }
        dict lappend g $r [lindex $rs $i]
    }
    return [dict values $g]
}

set um [expr {$dbu * 1e6}]
proc fmt {v} { global um; return [format %.3f [expr {$v * $um}]] }
set lines {}
set pass 1
foreach net $opt(-nets) {
    # the pin text of the net in the top cell, on a route metal
    set seeds {}
    foreach t $texts($top) {
        lassign $t s tl tx ty
        if {$s ne $net || ![info exists lname($tl)] || $lname($tl) ni $routemetals} continue
        lappend seeds {*}[touching $lname($tl) $tx $ty $tx $ty]
    }
    if {![llength $seeds]} { puts stderr "metal_width: no pin $net on a route metal (Metal3..TopMetal1)"; exit 2 }
    set roots [lsort -unique [lmap s $seeds { find $s }]]
    set comp {}
    foreach id [array names shp] {
        if {[lindex $shp($id) 0] ni [concat $routemetals $routevias]} continue
        if {[find $id] in $roots} { lappend comp $id }
    }
    set bylayer [dict create]
    foreach id $comp { dict lappend bylayer [lindex $shp($id) 0] [lrange $shp($id) 1 4] }
    foreach la $routemetals {
        if {![dict exists $bylayer $la]} continue
        set rs [dict get $bylayer $la]
        set wmin [expr {$I / $lrule($la)}]
        set w [expr {round($wmin / $um - 0.5)}]
        set bad [narrow_parts $rs $w]
        lappend lines [format "net %s %s shapes %d need_um %.3f narrow %d" $net $la [llength $rs] $wmin [llength $bad]]
        foreach b [lrange $bad 0 4] {
            lassign $b x1 y1 x2 y2
            lappend lines "  narrow $net $la ([fmt $x1] [fmt $y1]) ([fmt $x2] [fmt $y2])"
        }
        if {[llength $bad]} { set pass 0 }
    }
    foreach la $routevias {
        if {![dict exists $bylayer $la]} continue
        set need [expr {int(ceil($I / $lrule($la) - 1e-9))}]
        set gs [clusters [dict get $bylayer $la] [expr {round(1.0 / $um)}]]
        set few 0; set minc 1e9
        foreach g $gs {
            set minc [expr {min($minc, [llength $g])}]
            if {[llength $g] < $need} {
                incr few
                lassign [lindex $g 0] x1 y1
                if {$few <= 5} { lappend lines "  few_cuts $net $la [llength $g] < $need at ([fmt $x1] [fmt $y1])" }
            }
        }
        lappend lines [format "net %s %s groups %d need_cuts %d min_cuts %d short %d" $net $la [llength $gs] $need $minc $few]
        if {$few} { set pass 0 }
    }
    # Via2 cuts under the path's Metal3: where the current enters the devices
    set v2 0
    if {[dict exists $bylayer metal3]} {
        set seen {}
        foreach r [dict get $bylayer metal3] {
            lassign $r x1 y1 x2 y2
            foreach o [touching via2 $x1 $y1 $x2 $y2] { lappend seen $o }
        }
        set v2 [llength [lsort -unique $seen]]
    }
    set need [expr {int(ceil($I / $lrule(via2) - 1e-9))}]
    lappend lines [format "net %s via2_to_devices %d need %d" $net $v2 $need]
    if {$v2 < $need} { set pass 0 }
}
lappend lines "current_ma $I"
lappend lines "metal_width_pass $pass"
set o [open $out w]; puts $o [join $lines \n]; close $o
puts [join $lines \n]
exit [expr {!$pass}]
