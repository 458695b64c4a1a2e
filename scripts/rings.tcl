# rings.tcl: guard rings and their taps on a flattened cell's drawn geometry,
# sourced by Magic batch scripts (scripts/layout_check.tcl: the mirror bank's
# arrays; scripts/ring_check.tcl: every device group of a cell). The caller
# reads the flattened cell's rectangles into `rects` (rings_read), defines say
# and problem, keeps the flattened cell loaded (the rail is Magic's node name at
# a tap) and sets tap_max.
#
# rings_read FILE: the rectangles of a flattened .mag file into `rects`.
# side_gap TAPS LO HI: the longest stretch of a side without a tap (gds_rings.tcl
# uses it too); rings_write OUT HEAD TAG: the report.
# rings_check LABEL KEY MODEL GATES NRINGS: the rings round GATES (transistor
# tiles of one device group, MODEL *nmos or *pmos): every piece of tie
# diffusion of either polarity whose box holds the gates is a ring, innermost
# first; NRINGS of them are expected (0: one or more), the innermost of the
# well's polarity (P+ round NMOS, N+ round PMOS). Each must be closed (the
# space it leaves inside its box, flooded from the gates' middle, must not
# reach the box's border: the flooded cells within a ring width of it are the
# gap), hold taps along each side (no stretch longer than tap_max without a
# cut; a contact tile stands for the cuts the stream writer puts in it) and
# sit on its polarity's rail (P+ VSS, N+ VDD). Problems name LABEL and KEY.
set polarity {P {hvpsubdiff hvpsubdiffcont} N {hvnsubdiff hvnsubdiffcont}}
set railof {P VSS N VDD}
# the longest stretch of lo..hi without a tap (taps: positions along a side):
# {length from to}
proc side_gap {taps lo hi} {
    set worst 0; set wat [list $lo $lo]
    set prev $lo
    foreach v [concat [lsort -real $taps] $hi] {
        if {$v - $prev > $worst} { set worst [expr {$v - $prev}]; set wat [list $prev $v] }
        set prev $v
    }
    return [list $worst {*}$wat]
}
# a tap at cx cy filed under each side of the ring's box whose band (a ring
# width in from its edge) holds it: its place along that side
proc side_tap {tapsvar x1 y1 x2 y2 wd cx cy} {
    upvar 1 $tapsvar taps
    if {$cy - $y1 < $wd} { dict lappend taps bottom $cx }
    if {$y2 - $cy < $wd} { dict lappend taps top $cx }
    if {$cx - $x1 < $wd} { dict lappend taps left $cy }
    if {$x2 - $cx < $wd} { dict lappend taps right $cy }
}
# the report: OUT with its head line, and each line on stdout after TAG
proc rings_write {out head tag} {
    say "lcheck_problems [llength $::problems]"
    set f [open $out w]
    puts $f "# $head"
    foreach l $::report { puts $f $l }
    close $f
    foreach l $::report { puts "$tag $l" }
}
# layer -> {x1 y1 x2 y2} in um, from a .mag file (its unit: magscale)
proc rings_read {fn} {
    set f [open $fn]; set mag [read $f]; close $f
    set ms1 1; set ms2 1
    regexp -line {^magscale (\d+) (\d+)} $mag -> ms1 ms2
    set mu [expr {0.01 * $ms1 / double($ms2)}]
    set ::rects [dict create]
    set layer ""
    foreach l [split $mag \n] {
        if {[regexp {^<< (\S+) >>} $l -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
            dict lappend ::rects $layer [list [expr {$a * $mu}] [expr {$b * $mu}] [expr {$c * $mu}] [expr {$d * $mu}]]
        }
    }
}
proc rects_of {types} {
    set r {}
    foreach t $types { if {[dict exists $::rects $t]} { lappend r {*}[dict get $::rects $t] } }
    return $r
}
# connected pieces of a set of rectangles (touching counts)
proc pieces {rs} {
    set n [llength $rs]
    for {set i 0} {$i < $n} {incr i} { set p($i) $i }
    proc ::lc_find {i} { upvar 1 p p; while {$p($i) != $i} { set p($i) $p($p($i)); set i $p($i) }; return $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rs $i] a b c d
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rs $j] e f g h
            if {$e <= $c + 1e-6 && $a <= $g + 1e-6 && $f <= $d + 1e-6 && $b <= $h + 1e-6} {
                set ri [lc_find $i]; set rj [lc_find $j]
                if {$ri != $rj} { set p($ri) $rj }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend groups [lc_find $i] [lindex $rs $i] }
    return [dict values $groups]
}
proc bbox {rs} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rs { lassign $r a b c d; set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]; set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}] }
    return [list $x1 $y1 $x2 $y2]
}
# uncovered stretches of [lo,hi] by intervals
proc gaps {ivs lo hi} {
    set g {}
    set at $lo
    foreach iv [lsort -real -index 0 $ivs] {
        lassign $iv a b
        if {$a > $at + 1e-6} { lappend g [list $at $a] }
        set at [expr {max($at, $b)}]
    }
    if {$at < $hi - 1e-6} { lappend g [list $at $hi] }
    return $g
}
# the cuts a contact tile stands for: its middle for a tap; along a strip, one
# every cut pitch (Cont 0.16 um and 0.18 um apart: 0.34 um), as the stream writer
# fills it
proc cuts_of {r} {
    lassign $r a b c d
    set out {}
    if {$c - $a > 0.5} {
        set n [expr {int(($c - $a - 0.16) / 0.34) + 1}]
        set x0 [expr {($a + $c) / 2 - ($n - 1) * 0.17}]
        for {set i 0} {$i < $n} {incr i} { lappend out [expr {$x0 + $i * 0.34}] [expr {($b + $d) / 2}] }
    } elseif {$d - $b > 0.5} {
        set n [expr {int(($d - $b - 0.16) / 0.34) + 1}]
        set y0 [expr {($b + $d) / 2 - ($n - 1) * 0.17}]
        for {set i 0} {$i < $n} {incr i} { lappend out [expr {($a + $c) / 2}] [expr {$y0 + $i * 0.34}] }
    } else {
        lappend out [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]
    }
    return $out
}
proc rings_check {label key model g nrings} {
    global polarity railof tap_max
    lassign [bbox $g] gx1 gy1 gx2 gy2
    # rings of both polarities that surround the gates, innermost first
    set found {}
    foreach {pol types} $polarity {
        set rs {}
        foreach r [rects_of $types] {
            lassign $r a b c d
            if {$c > $gx1 - 12 && $a < $gx2 + 12 && $d > $gy1 - 12 && $b < $gy2 + 12} { lappend rs $r }
        }
        foreach pc [pieces $rs] {
            lassign [bbox $pc] x1 y1 x2 y2
            if {$x1 < $gx1 && $y1 < $gy1 && $x2 > $gx2 && $y2 > $gy2} {
                lappend found [list [expr {($x2 - $x1) * ($y2 - $y1)}] $pol $pc [list $x1 $y1 $x2 $y2]]
            }
        }
    }
    set found [lsort -real -index 0 $found]
    set well [expr {[string match *nmos $model] ? "P" : "N"}]
    say "$label rings: [llength $found] found, [expr {$nrings ? $nrings : {one or more}}] expected, innermost [expr {[llength $found] ? [lindex $found 0 1] : {none}}]+ ($well+ wanted)"
    if {$nrings ? [llength $found] != $nrings : ![llength $found]} { problem "$label: [llength $found] guard rings found, [expr {$nrings ? $nrings : {one or more}}] expected" }
    if {[llength $found] && [lindex $found 0 1] ne $well} { problem "$label: innermost ring is [lindex $found 0 1]+, the well's polarity $well+ is wanted" }
    set k 0
    foreach fr $found {
        incr k
        lassign $fr - pol pc bb
        lassign $bb x1 y1 x2 y2
        set types [dict get $polarity $pol]
        set name "$key.ring$k ($pol+)"
        # ring width: along the line across the box's middle, the run of the
        # piece in from the left outer edge (and from the right one; the larger)
        set ymid [expr {($y1 + $y2) / 2}]
        set ivs [lsort -real -index 0 [lmap r $pc { lassign $r a b c d; if {$b > $ymid || $d < $ymid} continue; list $a $c }]]
        set at $x1
        foreach iv $ivs { lassign $iv a c; if {$a <= $at + 1e-6} { set at [expr {max($at, $c)}] } }
        set wl [expr {$at - $x1}]
        set at $x2
        foreach iv [lsort -real -decreasing -index 1 $ivs] { lassign $iv a c; if {$c >= $at - 1e-6} { set at [expr {min($at, $a)}] } }
        set wd [expr {max($wl, $x2 - $at)}]
        # 1) closure: flood the space the ring leaves inside its box, from the
        # middle of the gates (on a grid of the pieces' own edges): a closed
        # ring keeps the flood off the box's border; the flooded cells within
        # a ring width of the border are the gap
        set open {}
        set xs [lsort -real -unique [concat $x1 $x2 {*}[lmap r $pc {lindex $r 0}] {*}[lmap r $pc {lindex $r 2}]]]
        set ys [lsort -real -unique [concat $y1 $y2 {*}[lmap r $pc {lindex $r 1}] {*}[lmap r $pc {lindex $r 3}]]]
        set nx [expr {[llength $xs] - 1}]; set ny [expr {[llength $ys] - 1}]
        array unset cov
        foreach r $pc {
            lassign $r a b c d
            set i0 [lsearch -exact -real -sorted $xs $a]; set i1 [lsearch -exact -real -sorted $xs $c]
            set j0 [lsearch -exact -real -sorted $ys $b]; set j1 [lsearch -exact -real -sorted $ys $d]
            for {set i $i0} {$i < $i1} {incr i} { for {set j $j0} {$j < $j1} {incr j} { set cov($i,$j) 1 } }
        }
        set cx [expr {($gx1 + $gx2) / 2}]; set cy [expr {($gy1 + $gy2) / 2}]
        set si 0; while {$si < $nx - 1 && [lindex $xs [expr {$si + 1}]] <= $cx} { incr si }
        set sj 0; while {$sj < $ny - 1 && [lindex $ys [expr {$sj + 1}]] <= $cy} { incr sj }
        array unset seen
        set todo [list [list $si $sj]]; set seen($si,$sj) 1
        set gapx1 1e9; set gapy1 1e9; set gapx2 -1e9; set gapy2 -1e9; set escaped 0
        while {[llength $todo]} {
            lassign [lindex $todo end] i j
            set todo [lrange $todo 0 end-1]
            if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} { set escaped 1 }
            set a [lindex $xs $i]; set c [lindex $xs [expr {$i + 1}]]; set b [lindex $ys $j]; set d [lindex $ys [expr {$j + 1}]]
            if {$a < $x1 + $wd - 1e-6 || $c > $x2 - $wd + 1e-6 || $b < $y1 + $wd - 1e-6 || $d > $y2 - $wd + 1e-6} {
                set gapx1 [expr {min($gapx1, $a)}]; set gapx2 [expr {max($gapx2, $c)}]
                set gapy1 [expr {min($gapy1, $b)}]; set gapy2 [expr {max($gapy2, $d)}]
            }
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set u [expr {$i + $di}]; set v [expr {$j + $dj}]
                if {$u < 0 || $v < 0 || $u >= $nx || $v >= $ny || [info exists seen($u,$v)] || [info exists cov($u,$v)]} continue
                set seen($u,$v) 1
                lappend todo [list $u $v]
            }
        }
        if {$escaped} {
            # the side the gap is on: the border it reaches
            set side [expr {$gapy1 <= $y1 + 1e-6 ? "bottom" : $gapy2 >= $y2 - 1e-6 ? "top" : $gapx1 <= $x1 + 1e-6 ? "left" : "right"}]
            # the gap itself: the flooded cells in the band, clipped to the ring's width
            if {$side in {bottom top}} {
                set where [format "x %.3f..%.3f at y %.3f" $gapx1 $gapx2 [expr {$side eq "bottom" ? $y1 : $y2}]]
            } else {
                set where [format "y %.3f..%.3f at x %.3f" $gapy1 $gapy2 [expr {$side eq "left" ? $x1 : $x2}]]
            }
            lappend open "$side side, $where"
        }
        # 2) taps per side: contact tiles in each side's band, gaps along it
        set taps [dict create bottom {} top {} left {} right {}]
        foreach r [rects_of [lindex $types 1]] {
            foreach {cx cy} [cuts_of $r] {
                if {$cx < $x1 || $cx > $x2 || $cy < $y1 || $cy > $y2} continue
                side_tap taps $x1 $y1 $x2 $y2 $wd $cx $cy
            }
        }
        set tapline {}
        set few {}
        foreach {side lo hi} [list bottom [expr {$x1 + $wd/2}] [expr {$x2 - $wd/2}] top [expr {$x1 + $wd/2}] [expr {$x2 - $wd/2}] \
                                   left [expr {$y1 + $wd/2}] [expr {$y2 - $wd/2}] right [expr {$y1 + $wd/2}] [expr {$y2 - $wd/2}]] {
            set t [dict get $taps $side]
            lassign [side_gap $t $lo $hi] worst a b
            lappend tapline "$side [llength $t]"
            if {$worst > $tap_max + 1e-6} {
                set where [expr {$side in {bottom top} ? [format "x %.3f..%.3f" $a $b] : [format "y %.3f..%.3f" $a $b]}]
                lappend few [format "%s side: %d taps, %.3f um without one at %s (max %.2f)" $side [llength $t] $worst $where $tap_max]
            }
        }
        # 3) the rail: Magic's node name of the Metal1 at one tap
        set node ""
        set t0 [lindex [rects_of [lindex $types 1]] 0]
        foreach r [rects_of [lindex $types 1]] {
            lassign $r a b c d
            if {$a >= $x1 && $c <= $x2 && $b >= $y1 && $d <= $y2} { set t0 $r; break }
        }
        lassign $t0 a b c d
        box $a $b $c $d
        select clear
        select area [lindex $types 1]
        set node [getnode]
        set want [dict get $railof $pol]
        say [format "  %s: box %.3f %.3f %.3f %.3f, closed %s, taps %s, rail %s" $name $x1 $y1 $x2 $y2 \
                 [expr {[llength $open] ? "no" : "yes"}] [join $tapline {, }] [expr {$node eq "" ? "none" : $node}]]
        foreach o $open { problem "$name open: a gap on the $o" }
        foreach f $few { problem "$name too few taps: $f" }
        if {$node ne $want} { problem "$name Metal1 is on '$node', not $want" }
    }
}
