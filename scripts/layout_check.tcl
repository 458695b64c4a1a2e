# layout_check.tcl: Magic batch script (magic -dnull -noconsole -rcfile RC
# layout_check.tcl), run in a folder holding copies of a cell's .mag files.
# Reads the drawn geometry of a mirror bank, not the generator's parameters:
#
#   env CELL     the cell (e.g. bias_ring1)
#   env PATTERN  the intended finger order and the arrays (a block's pattern.tcl:
#                bank_pattern, bank_arrays {KEY {model .. rail .. gate .. drains {LETTER net ..}}})
#   env RINGS    guard rings expected round each array (1 or 2)
#   env OUT      the report (default lcheck.txt); env FINGERS: the finger list
#                (default fingers.txt), one line a finger for the gradient bench
#
# 1. Fingers: Magic extracts the cell (hierarchical, as for LVS). Every instance
#    of a MOS device cell whose gate is on an array's gate net, or whose every
#    terminal is on the array's rail (a dummy), is a finger; the fingers on the
#    row of the gate-net ones, sorted by x, give the order found. A finger's
#    device is the net its drain reaches (the terminal that is not on the rail):
#    the array's drains dict maps it to a letter, every terminal on the rail is
#    X. Compared with the intended order position by position, dummies included.
# 2. Rings: the cell is flattened and its tie diffusion (P+: hvpsubdiff and its
#    contacts, N+: hvnsubdiff and its contacts) read back as rectangles. Each
#    connected piece that surrounds an array's gates is a ring. A ring is closed
#    when a flood of the space it leaves inside its box, started at the gates,
#    cannot reach the box's border (a cut, or a piece of the other implant,
#    lets it out: the flooded cells within a ring width of the border are the
#    gap, reported with its place; a bridge of one grid step still closes it,
#    its width is DRC's business); its taps
#    (contacts to Metal1) are counted per side and no stretch of a side may go
#    tap_max without one; its Metal1 must be the rail of its polarity (P+ VSS,
#    N+ VDD, by Magic's node name at a tap). The polarity of the well (P+ round
#    NMOS, N+ round PMOS) must be the innermost ring.
# Writes the report (pattern found vs intended, each ring closed yes/no with
# the gap, taps per side, the rail), "lcheck_problems N", and exits 1 when N > 0.
# Extraction cannot see a missing or open ring: that is why this check exists.

# a tie ring is a low-resistance path to its rail only with taps close together:
# no stretch of a side longer than this without a contact (our rule; the kit's
# latch-up rules LU.d/LU.d1 allow 6 um from a contact, far looser)
set tap_max 1.5

set cell $env(CELL)
source $env(PATTERN)
set nrings [expr {[info exists env(RINGS)] ? $env(RINGS) : 1}]
set out [expr {[info exists env(OUT)] ? $env(OUT) : "lcheck.txt"}]
set fout [expr {[info exists env(FINGERS)] ? $env(FINGERS) : "fingers.txt"}]
set report {}
set problems {}
proc say {line} { lappend ::report $line }
proc problem {line} { lappend ::problems $line; lappend ::report "problem: $line" }
proc slurp {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }

load $cell
# ---- 1. fingers from Magic's extraction ----------------------------------------
extract all
ext2spice lvs
ext2spice -o lc_$cell.spice
# length unit of the .ext files (centimicrons per unit) and instance origins
set ext [slurp $cell.ext]
regexp -line {^scale \S+ \S+ (\S+)} $ext -> lscale
set um [expr {$lscale / 100.0}]
set inst [dict create]
foreach {- def id x y} [regexp -all -inline -line {^use (\S+) (\S+) 1 0 (-?\d+) 0 1 (-?\d+)} $ext] {
    dict set inst $id [list $def [expr {$x * $um}] [expr {$y * $um}]]
}
# the gate terminal of each device cell (its .ext device line: substrate, then
# the gate node, then the source/drain nodes)
proc gate_of {def} {
    if {![file exists $def.ext]} { return "" }
    set t [slurp $def.ext]
    if {![regexp -line {^device msubckt \S+ -?\d+ -?\d+ -?\d+ -?\d+ (?:\S+=\S+ )*"[^"]*" "([^"]+)"} $t -> g]} { return "" }
    if {[llength [regexp -all -line -inline {^device } $t]] != 1} { return "" }
    return $g
}
# ports of each subcircuit and the nets of each top-level call
set sp [slurp lc_$cell.spice]
regsub -all {\n\+} $sp { } sp
set ports [dict create]; set calls [dict create]; set intop 0
foreach l [split $sp \n] {
    set w [regexp -all -inline {\S+} $l]
    if {[string tolower [lindex $w 0]] eq ".subckt"} {
        dict set ports [lindex $w 1] [lrange $w 2 end]
        set intop [expr {[lindex $w 1] eq $cell}]
        continue
    }
    if {$intop && [string match X* [lindex $w 0]]} {
        dict set calls [string range [lindex $w 0] 1 end] [list [lindex $w end] [lrange $w 1 end-1]]
    }
}
set fingerlines {}
set rowbox [dict create]
dict for {key spec} $bank_arrays {
    set model [dict get $spec model]; set rail [dict get $spec rail]; set gnet [dict get $spec gate]
    set letter [dict create]
    dict for {d net} [dict get $spec drains] { dict set letter $net $d }
    # candidate fingers: device cells of the array's model
    set cand {}
    dict for {id c} $calls {
        lassign $c def nets
        if {![string match ${model}_* $def] || ![dict exists $inst $id]} continue
        set g [gate_of $def]
        if {$g eq ""} continue
        set pn [dict get $ports $def]
        set gi [lsearch -exact $pn $g]
        if {$gi < 0} continue
        set gate [lindex $nets $gi]
        # source/drain: the device's two other terminals (not gate, not bulk)
        set t [slurp $def.ext]
        regexp -line {^device msubckt (.*)$} $t -> dline
        set sd {}
        foreach {- n} [regexp -all -inline {"([^"]+)" \d+ \S+} $dline] { if {$n ne $g} { lappend sd $n } }
        set sdnets [lmap n $sd { lindex $nets [lsearch -exact $pn $n] }]
        if {[llength $sdnets] != 2} continue
        set allrail [expr {$gate eq $rail && [lindex $sdnets 0] eq $rail && [lindex $sdnets 1] eq $rail}]
        if {$gate ne $gnet && !$allrail} continue
        lassign [dict get $inst $id] - x y
        lappend cand [list $id $x $y $gate $sdnets]
    }
    # the row: the y of the gate-net fingers
    set ys [lsort -unique [lmap c $cand { if {[lindex $c 3] ne $gnet} continue; format %.2f [lindex $c 2] }]]
    if {[llength $ys] != 1} {
        problem "array $key: gate-net fingers on [llength $ys] rows ([join $ys {, }]), expected one row"
        if {![llength $ys]} continue
    }
    set yrow [lindex $ys 0]
    set row [lsort -real -index 1 [lmap c $cand { if {abs([lindex $c 2] - $yrow) > 0.01} continue; set c }]]
    set found {}
    set i 0
    foreach c $row {
        lassign $c id x y gate sdnets
        set other [lsearch -all -inline -not -exact $sdnets $rail]
        if {[llength $other] == 0} {
            set d [expr {$gate eq $rail ? "X" : "?"}]; set dn $rail
        } elseif {[llength $other] == 1 && [dict exists $letter [lindex $other 0]]} {
            set dn [lindex $other 0]; set d [dict get $letter $dn]
        } else {
            set dn [join $other /]; set d "?"
        }
        lappend found $d
        lappend fingerlines [format "finger %s %d %s %s %.3f %.3f %s" $key $i $id $d $x $y $dn]
        incr i
    }
    say "array $key ($model, gate $gnet, rail $rail)"
    say "  intended: [join $bank_pattern { }]"
    say "  found:    [join $found { }]"
    if {$found eq $bank_pattern} {
        say "  pattern: ok ([llength $found] fingers)"
    } else {
        set diffs {}
        for {set k 0} {$k < max([llength $found], [llength $bank_pattern])} {incr k} {
            set a [lindex $bank_pattern $k]; set b [lindex $found $k]
            if {$a ne $b} { lappend diffs "position $k: [expr {$a eq {} ? {nothing} : $a}] intended, [expr {$b eq {} ? {nothing} : $b}] found ([lindex $row $k 0])" }
        }
        problem "array $key pattern differs: [join $diffs {; }]"
    }
    dict set rowbox $key [list [lmap c $row {lindex $c 1}] $yrow $model]
}

# ---- 2. rings from the flattened geometry --------------------------------------
flatten lc_flat
load lc_flat
save lc_flat
set mag [slurp lc_flat.mag]
# Magic's .mag unit: the layout's grid (magscale): from the cell box against the file
regexp -line {^magscale (\d+) (\d+)} $mag -> ms1 ms2
set mu [expr {0.01 * $ms1 / double($ms2)}]
set rects [dict create]
set gates {}
set layer ""
foreach l [split $mag \n] {
    if {[regexp {^<< (\S+) >>} $l -> layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
        dict lappend rects $layer [list [expr {$a * $mu}] [expr {$b * $mu}] [expr {$c * $mu}] [expr {$d * $mu}]]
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
set polarity {P {hvpsubdiff hvpsubdiffcont} N {hvnsubdiff hvnsubdiffcont}}
set railof {P VSS N VDD}
dict for {key rb} $rowbox {
    lassign $rb xs yrow model
    # the array's gates: transistor tiles on the row between its first and last finger
    set gt [expr {[string match *nmos $model] ? "hvnmos" : "hvpmos"}]
    set g {}
    foreach r [rects_of $gt] {
        lassign $r a b c d
        set cx [expr {($a + $c) / 2}]; set cy [expr {($b + $d) / 2}]
        if {abs($cy - $yrow) < 0.5 && $cx > [lindex $xs 0] - 3 && $cx < [lindex $xs end] + 3} { lappend g $r }
    }
    if {![llength $g]} { problem "array $key: no gates found on its row"; continue }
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
    say "array $key rings: [llength $found] found, $nrings expected, innermost [expr {[llength $found] ? [lindex $found 0 1] : {none}}]+ ($well+ wanted)"
    if {[llength $found] != $nrings} { problem "array $key: [llength $found] guard rings found, $nrings expected" }
    if {[llength $found] && [lindex $found 0 1] ne $well} { problem "array $key: innermost ring is [lindex $found 0 1]+, the well's polarity $well+ is wanted" }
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
            lassign $r a b c d
            set cx [expr {($a + $c) / 2}]; set cy [expr {($b + $d) / 2}]
            if {$cx < $x1 || $cx > $x2 || $cy < $y1 || $cy > $y2} continue
            if {$cy - $y1 < $wd} { dict lappend taps bottom $cx }
            if {$y2 - $cy < $wd} { dict lappend taps top $cx }
            if {$cx - $x1 < $wd} { dict lappend taps left $cy }
            if {$x2 - $cx < $wd} { dict lappend taps right $cy }
        }
        set tapline {}
        set few {}
        foreach {side lo hi} [list bottom [expr {$x1 + $wd/2}] [expr {$x2 - $wd/2}] top [expr {$x1 + $wd/2}] [expr {$x2 - $wd/2}] \
                                   left [expr {$y1 + $wd/2}] [expr {$y2 - $wd/2}] right [expr {$y1 + $wd/2}] [expr {$y2 - $wd/2}]] {
            set t [lsort -real [dict get $taps $side]]
            set worst 0; set wat ""
            set prev $lo
            foreach v [concat $t $hi] {
                if {$v - $prev > $worst} { set worst [expr {$v - $prev}]; set wat [list $prev $v] }
                set prev $v
            }
            lappend tapline "$side [llength $t]"
            if {$worst > $tap_max + 1e-6} {
                lassign $wat a b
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
say "lcheck_problems [llength $problems]"
set f [open $out w]
puts $f "# layout check of $cell (scripts/layout_check.tcl)"
foreach l $report { puts $f $l }
close $f
set f [open $fout w]
puts $f "# fingers of $cell as found: finger ARRAY POSITION INSTANCE DEVICE X_UM Y_UM DRAIN_NET"
foreach l $fingerlines { puts $f $l }
close $f
foreach l $report { puts "lcheck: $l" }
exit [expr {[llength $problems] ? 1 : 0}]
