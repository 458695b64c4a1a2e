# gds_rings.tcl: the guard rings of a mirror bank and their taps, read from the
# GDS stream (scripts/gds.tcl: plain Tcl, no Magic, no KLayout): the second
# method of the layout check's rings (scripts/layout_check.tcl reads Magic's
# .mag tiles; the GDS is what the mask shop gets: a tap Magic holds as a contact
# tile the stream writer leaves without a cut is seen here, not there).
#
#   tclsh gds_rings.tcl -gds FILE -cell TOP -pattern FILE -rings N -out FILE
#                       [-tap_max 1.5]
#
# -pattern: the block's pattern.tcl (bank_arrays: each array's model); -rings:
# the rings expected round each array (1 or 2). The kit's layers (sg13g2.lyp):
# Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1 8/0, pSD 14/0.
# 1. Each array's row: the cell's placements of the array's model's device
#    cells (names <model>_*), grouped by their y; the row is the largest group.
#    Its gates: the GatPoly of those placements.
# 2. Tie diffusion: Activ with pSD over it is P+, Activ without it N+ (the
#    implant decides, as in the mask), on a grid of the shapes' own edges
#    within 12 um of the gates. Each connected piece of one polarity whose box
#    holds the gates is a ring, innermost first. The innermost must have the
#    well's polarity (P+ round NMOS, N+ round PMOS); their number must be N.
# 3. Closed: the space the ring leaves inside its box, flooded from the gates'
#    middle, must not reach the box's border (the flooded cells within a ring
#    width of it are the gap: its side and place).
# 4. Taps: Cont cuts on the ring's diffusion under Metal1, per side (the band a
#    ring width in from the box's edge), and no stretch of a side longer than
#    tap_max without one (the layout check's rule, the same ends).
# Writes the report ("problem: ..." lines) and "ring_problems N"; exit 1 when
# N > 0, 2 when the stream cannot be read. A non-rectangular shape on these
# layers near a row is a problem (this reader holds rectangles only).
foreach {k v} $argv { set opt($k) $v }
foreach k {-gds -cell -pattern -rings -out} {
    if {![info exists opt($k)]} { puts stderr "gds_rings: missing $k"; exit 2 }
}
if {![info exists opt(-tap_max)]} { set opt(-tap_max) 1.5 }
set here [file dirname [file normalize [info script]]]
source [file join $here gds.tcl]
# side_gap: the longest stretch of a side without a tap, as the layout check has it
source [file join $here rings.tcl]
source $opt(-pattern)
set L {activ 1/0 poly 5/0 cont 6/0 m1 8/0 psd 14/0}
if {[catch {gds::read $opt(-gds)} err] || [catch {gds::flatten $opt(-cell) [dict values $L]} flat]} {
    puts stderr "gds_rings: $opt(-gds): [expr {[info exists flat] ? $flat : $err}]"; exit 2
}
set um [expr {$gds::dbu * 1e6}]
# the flattened rectangles by layer (database units); non-rectangles apart
set byl [dict create]
set nonrect {}
foreach s $flat {
    lassign $s l dt x1 y1 x2 y2 rect
    set name [lindex $L [expr {[lsearch -exact $L $l/$dt] - 1}]]
    if {!$rect} { lappend nonrect [list $name $x1 $y1 $x2 $y2]; continue }
    dict lappend byl $name [list $x1 $y1 $x2 $y2]
}
foreach n {activ poly cont m1 psd} { if {![dict exists $byl $n]} { dict set byl $n {} } }
set report {}
set problems {}
proc say {line} { lappend ::report $line }
proc problem {line} { lappend ::problems $line; lappend ::report "problem: $line" }
proc um {x} { format %.3f [expr {$x * $::um}] }
# the cells a rectangle's edges lo..hi (both on the grid) cover: first, last index
proc span {list lo hi} {
    set i [lsearch -sorted -real -bisect $list $lo]
    set j [expr {[lsearch -sorted -real -bisect $list $hi] - 1}]
    return [list $i $j]
}
proc inside {r x1 y1 x2 y2} {
    lassign $r a b c d
    return [expr {$c > $x1 && $a < $x2 && $d > $y1 && $b < $y2}]
}

dict for {key spec} $bank_arrays {
    set model [dict get $spec model]
    # 1. the row: placements of the model's cells in the top cell, by y
    set byy [dict create]
    foreach r $gds::refs($opt(-cell)) {
        if {![string match ${model}_* [dict get $r sname]] || [dict get $r kind] ne "sref"} continue
        dict lappend byy [lindex [dict get $r xy] 1] $r
    }
    set row {}
    dict for {y rs} $byy { if {[llength $rs] > [llength $row]} { set row $rs } }
    if {[llength $row] < 2} { problem "array $key: no row of $model cells found"; continue }
    # its gates: the placed cells' GatPoly, each cell's own box
    set gx1 1e18; set gy1 1e18; set gx2 -1e18; set gy2 -1e18
    foreach r $row {
        lassign [dict get $r xy] ox oy
        foreach s $gds::shapes([dict get $r sname]) {
            lassign $s l dt a b c d
            if {"$l/$dt" ne [dict get $L poly]} continue
            # the row's cells are placed unrotated (checked: a rotated one is a problem below)
            set gx1 [expr {min($gx1, $a + $ox)}]; set gy1 [expr {min($gy1, $b + $oy)}]
            set gx2 [expr {max($gx2, $c + $ox)}]; set gy2 [expr {max($gy2, $d + $oy)}]
        }
        if {[dict get $r angle] != 0 || [dict get $r mirror]} { problem "array $key: [dict get $r sname] placed rotated or mirrored (not read)" }
    }
    if {$gx1 > $gx2} { problem "array $key: no gates in its row"; continue }
    say "array $key ($model): [llength $row] cells in a row, gates x [um $gx1]..[um $gx2], y [um $gy1]..[um $gy2]"
    # 2. the window and its grid
    set m [expr {round(12.0 / $um)}]
    set wx1 [expr {$gx1 - $m}]; set wy1 [expr {$gy1 - $m}]; set wx2 [expr {$gx2 + $m}]; set wy2 [expr {$gy2 + $m}]
    foreach n $nonrect {
        if {[inside [lrange $n 1 4] $wx1 $wy1 $wx2 $wy2]} { problem "array $key: a non-rectangular [lindex $n 0] shape at x [um [lindex $n 1]], y [um [lindex $n 2]] (not read)" }
    }
    set act [lmap r [dict get $byl activ] { expr {[inside $r $wx1 $wy1 $wx2 $wy2] ? $r : [continue]} }]
    set psd [lmap r [dict get $byl psd] { expr {[inside $r $wx1 $wy1 $wx2 $wy2] ? $r : [continue]} }]
    set xs [list $wx1 $wx2]; set ys [list $wy1 $wy2]
    foreach r [concat $act $psd] {
        lassign $r a b c d
        foreach x [list $a $c] { if {$x > $wx1 && $x < $wx2} { lappend xs $x } }
        foreach y [list $b $d] { if {$y > $wy1 && $y < $wy2} { lappend ys $y } }
    }
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    set nx [expr {[llength $xs] - 1}]; set ny [expr {[llength $ys] - 1}]
    # cell (i,j): x from xs(i) to xs(i+1); marked by the rectangles covering it
    array unset A; array unset P
    foreach {arr rs} [list A $act P $psd] {
        foreach r $rs {
            lassign $r a b c d
            lassign [span $xs [expr {max($a, $wx1)}] [expr {min($c, $wx2)}]] i0 i1
            lassign [span $ys [expr {max($b, $wy1)}] [expr {min($d, $wy2)}]] j0 j1
            for {set i $i0} {$i <= $i1} {incr i} { for {set j $j0} {$j <= $j1} {incr j} { set ${arr}($i,$j) 1 } }
        }
    }
    # polarity of each diffusion cell: P (pSD over it) or N
    array unset pol
    foreach c [array names A] { set pol($c) [expr {[info exists P($c)] ? "P" : "N"}] }
    # connected pieces of one polarity (cells sharing an edge)
    array unset comp
    set pieces {}
    foreach c [lsort [array names pol]] {
        if {[info exists comp($c)]} continue
        set id [llength $pieces]
        set p $pol($c)
        set comp($c) $id
        set todo [list $c]; set cells {}
        set bi1 $nx; set bj1 $ny; set bi2 -1; set bj2 -1
        while {[llength $todo]} {
            set cur [lindex $todo end]; set todo [lrange $todo 0 end-1]
            lappend cells $cur
            lassign [split $cur ,] i j
            set bi1 [expr {min($bi1, $i)}]; set bi2 [expr {max($bi2, $i)}]
            set bj1 [expr {min($bj1, $j)}]; set bj2 [expr {max($bj2, $j)}]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set nb "[expr {$i + $di}],[expr {$j + $dj}]"
                if {[info exists pol($nb)] && $pol($nb) eq $p && ![info exists comp($nb)]} { set comp($nb) $id; lappend todo $nb }
            }
        }
        lappend pieces [list $p $cells $bi1 $bj1 $bi2 $bj2]
    }
    # the rings: pieces whose box holds the gates, innermost first
    set rings {}
    foreach pc $pieces {
        lassign $pc p cells i1 j1 i2 j2
        set x1 [lindex $xs $i1]; set x2 [lindex $xs [expr {$i2 + 1}]]
        set y1 [lindex $ys $j1]; set y2 [lindex $ys [expr {$j2 + 1}]]
        if {$x1 < $gx1 && $y1 < $gy1 && $x2 > $gx2 && $y2 > $gy2} {
            lappend rings [list [expr {double($x2 - $x1) * ($y2 - $y1)}] {*}$pc]
        }
    }
    set rings [lsort -real -index 0 $rings]
    set well [expr {[string match *nmos $model] ? "P" : "N"}]
    say "array $key rings: [llength $rings] found, $opt(-rings) expected, innermost [expr {[llength $rings] ? "[lindex $rings 0 1]+" : {none}}] ($well+ wanted)"
    if {[llength $rings] != $opt(-rings)} { problem "array $key: [llength $rings] guard rings found, $opt(-rings) expected" }
    if {[llength $rings] && [lindex $rings 0 1] ne $well} { problem "array $key: innermost ring is [lindex $rings 0 1]+, the well's polarity $well+ is wanted" }
    set k 0
    foreach rg $rings {
        incr k
        lassign $rg - p cells i1 j1 i2 j2
        set name "$key.ring$k ($p+)"
        set mine [dict create]
        foreach c $cells { dict set mine $c 1 }
        set x1 [lindex $xs $i1]; set x2 [lindex $xs [expr {$i2 + 1}]]
        set y1 [lindex $ys $j1]; set y2 [lindex $ys [expr {$j2 + 1}]]
        # the ring's width: across the box's middle, its run in from the left
        # and from the right outer edge; the larger
        set jm [lsearch -sorted -real -bisect $ys [expr {($y1 + $y2) / 2.0}]]
        set i $i1; while {$i <= $i2 && [dict exists $mine $i,$jm]} { incr i }
        set wl [expr {[lindex $xs $i] - $x1}]
        set i $i2; while {$i >= $i1 && [dict exists $mine $i,$jm]} { incr i -1 }
        set wr [expr {$x2 - [lindex $xs [expr {$i + 1}]]}]
        set wd [expr {max($wl, $wr)}]
        # 3. closed: flood the box from the gates' middle over cells not the ring's
        set si [lsearch -sorted -real -bisect $xs [expr {($gx1 + $gx2) / 2.0}]]
        set sj [lsearch -sorted -real -bisect $ys [expr {($gy1 + $gy2) / 2.0}]]
        array unset seen
        set seen($si,$sj) 1
        set todo [list [list $si $sj]]
        set escaped 0
        set fx1 1e18; set fy1 1e18; set fx2 -1e18; set fy2 -1e18
        while {[llength $todo]} {
            lassign [lindex $todo end] i j; set todo [lrange $todo 0 end-1]
            if {$i == $i1 || $j == $j1 || $i == $i2 || $j == $j2} { set escaped 1 }
            set a [lindex $xs $i]; set c [lindex $xs [expr {$i + 1}]]
            set b [lindex $ys $j]; set d [lindex $ys [expr {$j + 1}]]
            if {$a < $x1 + $wd || $c > $x2 - $wd || $b < $y1 + $wd || $d > $y2 - $wd} {
                set fx1 [expr {min($fx1, $a)}]; set fx2 [expr {max($fx2, $c)}]
                set fy1 [expr {min($fy1, $b)}]; set fy2 [expr {max($fy2, $d)}]
            }
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set u [expr {$i + $di}]; set v [expr {$j + $dj}]
                if {$u < $i1 || $v < $j1 || $u > $i2 || $v > $j2 || [info exists seen($u,$v)] || [dict exists $mine $u,$v]} continue
                set seen($u,$v) 1
                lappend todo [list $u $v]
            }
        }
        set open ""
        if {$escaped} {
            set side [expr {$fy1 <= $y1 ? "bottom" : $fy2 >= $y2 ? "top" : $fx1 <= $x1 ? "left" : "right"}]
            set where [expr {$side in {bottom top} ? "x [um $fx1]..[um $fx2] at y [um [expr {$side eq {bottom} ? $y1 : $y2}]]" \
                                                  : "y [um $fy1]..[um $fy2] at x [um [expr {$side eq {left} ? $x1 : $x2}]]"}]
            set open "$side side, $where"
        }
        # 4. taps: cuts on the ring's own diffusion under Metal1, per side
        set taps [dict create bottom {} top {} left {} right {}]
        set m1 [lmap r [dict get $byl m1] { expr {[inside $r $x1 $y1 $x2 $y2] ? $r : [continue]} }]
        foreach r [dict get $byl cont] {
            lassign $r a b c d
            set cx [expr {($a + $c) / 2.0}]; set cy [expr {($b + $d) / 2.0}]
            if {$cx < $x1 || $cx > $x2 || $cy < $y1 || $cy > $y2} continue
            set ci [lsearch -sorted -real -bisect $xs $cx]
            set cj [lsearch -sorted -real -bisect $ys $cy]
            if {![dict exists $mine $ci,$cj]} continue
            set covered 0
            foreach q $m1 { lassign $q e f g h; if {$e <= $a && $g >= $c && $f <= $b && $h >= $d} { set covered 1; break } }
            if {!$covered} continue
            side_tap taps $x1 $y1 $x2 $y2 $wd $cx $cy
        }
        set tapline {}
        set few {}
        set tmax [expr {$opt(-tap_max) / $um}]
        foreach {side lo hi} [list bottom [expr {$x1 + $wd / 2.0}] [expr {$x2 - $wd / 2.0}] top [expr {$x1 + $wd / 2.0}] [expr {$x2 - $wd / 2.0}] \
                                   left [expr {$y1 + $wd / 2.0}] [expr {$y2 - $wd / 2.0}] right [expr {$y1 + $wd / 2.0}] [expr {$y2 - $wd / 2.0}]] {
            set t [lsort -real -unique [dict get $taps $side]]
            lassign [side_gap $t $lo $hi] worst a b
            lappend tapline "$side [llength $t]"
            if {$worst > $tmax + 1e-6 / $um} {
                set where [expr {$side in {bottom top} ? "x [um $a]..[um $b]" : "y [um $a]..[um $b]"}]
                lappend few [format "%s side: %d taps, %s um without one at %s (max %.2f)" $side [llength $t] [um $worst] $where $opt(-tap_max)]
            }
        }
        say "  $name: box [um $x1] [um $y1] [um $x2] [um $y2], width [um $wd], closed [expr {$open eq {} ? {yes} : {no}}], cuts [join $tapline {, }]"
        if {$open ne ""} { problem "$name open: a gap on the $open" }
        foreach f $few { problem "$name too few taps: $f" }
    }
}
say "ring_problems [llength $problems]"
set f [open $opt(-out) w]
puts $f "# guard rings of $opt(-cell) read from the GDS stream [file tail $opt(-gds)] (scripts/gds_rings.tcl)"
foreach l $report { puts $f $l }
close $f
foreach l $report { puts "gds_rings: $l" }
exit [expr {[llength $problems] ? 1 : 0}]
