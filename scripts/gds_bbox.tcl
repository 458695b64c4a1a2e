# gds_bbox.tcl GDS TOPCELL OUT
# Bounding box of a cell read straight from the GDS stream (no Magic, no
# KLayout): the second measurement of a layout's area. Shapes (BOUNDARY, PATH
# with its width, BOX) of the cell and of every cell it places (SREF, AREF with
# mirror, rotation and magnification) count; texts do not. Writes
#   area_um2 A / width_um W / height_um H
# in OUT. Exit 2 when the file or the cell cannot be read.
lassign $argv gds top out
if {$out eq ""} { puts stderr "usage: gds_bbox.tcl GDS TOPCELL OUT"; exit 2 }
set here [file dirname [file normalize [info script]]]
source [file join $here gds.tcl]
if {[catch {gds::read $gds} err]} { puts stderr "gds_bbox: $err"; exit 2 }
set dbu $gds::dbu
# every shape's box counts (texts do not)
foreach cell [array names gds::shapes] {
    set shapes($cell) [lmap s $gds::shapes($cell) {lrange $s 2 5}]
    set refs($cell) $gds::refs($cell)
}

# a box through a placement: mirror about x, rotate, magnify, then move
proc place {box el ox oy} {
    lassign $box x1 y1 x2 y2
    set m [dict get $el mag]
    set a [expr {[dict get $el angle] * acos(-1) / 180.0}]
    set c [expr {round(cos($a) * 1e9) / 1e9}]; set s [expr {round(sin($a) * 1e9) / 1e9}]
    set xs {}; set ys {}
    foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        if {[dict get $el mirror]} { set y [expr {-$y}] }
        lappend xs [expr {$m * ($c * $x - $s * $y) + $ox}]
        lappend ys [expr {$m * ($s * $x + $c * $y) + $oy}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}
proc union {a b} {
    if {$a eq ""} { return $b }
    if {$b eq ""} { return $a }
    return [list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {min([lindex $a 1], [lindex $b 1])}] \
                 [expr {max([lindex $a 2], [lindex $b 2])}] [expr {max([lindex $a 3], [lindex $b 3])}]]
}
proc bbox {cell} {
    global shapes refs memo
    if {[info exists memo($cell)]} { return $memo($cell) }
    if {![info exists shapes($cell)]} { error "no cell $cell in the stream" }
    set b ""
    foreach s $shapes($cell) { set b [union $b $s] }
    foreach r $refs($cell) {
        set cb [bbox [dict get $r sname]]
        if {$cb eq ""} continue
        set xy [dict get $r xy]
        if {[dict get $r kind] eq "sref"} {
            set b [union $b [place $cb $r {*}[lrange $xy 0 1]]]
        } else {
            # AREF: origin, origin + cols x column step, origin + rows x row step
            lassign $xy x0 y0 xc yc xr yr
            set nc [dict get $r cols]; set nr [dict get $r rows]
            foreach i [list 0 [expr {$nc - 1}]] {
                foreach j [list 0 [expr {$nr - 1}]] {
                    set ox [expr {$x0 + $i * ($xc - $x0) / double($nc) + $j * ($xr - $x0) / double($nr)}]
                    set oy [expr {$y0 + $i * ($yc - $y0) / double($nc) + $j * ($yr - $y0) / double($nr)}]
                    set b [union $b [place $cb $r $ox $oy]]
                }
            }
        }
    }
    set memo($cell) $b
    return $b
}
if {[catch {bbox $top} b] || $b eq ""} { puts stderr "gds_bbox: $gds: cell $top: [expr {$b eq {} ? {no shapes} : $b}]"; exit 2 }
set um [expr {$dbu * 1e6}]
lassign $b x1 y1 x2 y2
set w [expr {($x2 - $x1) * $um}]; set h [expr {($y2 - $y1) * $um}]
set o [open $out w]
puts $o [format "area_um2 %.2f\nwidth_um %.3f\nheight_um %.3f" [expr {$w * $h}] $w $h]
close $o
puts [format "gds_bbox: %s %.3f x %.3f um, area %.2f um2 (read from the stream)" $top $w $h [expr {$w * $h}]]
