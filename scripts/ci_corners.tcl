# ci_corners.tcl: the corners `make test` (CI) runs a block at: the statement
# of work's short form. tt, the speed extremes (ss at 125 C and 3.0 V, the
# slowest: least bias current, most Cc; ff at -40 C and 3.6 V, the fastest:
# least phase and gain margin), and the corner where each row of the block's
# spec was worst in the last full sweep (`make signoff`, every corner and view,
# which records each row's worst value and where in spec/signoff.txt).
#
#   tclsh ci_corners.tcl BLOCK [-record FILE] [-spec FILE]
#
# Prints the corners on one line, in spec/corners.tcl's order. Exit 2, naming
# it, when the record is missing, says it is not a full sweep, or lacks a row
# of the spec (a row added since the last sweep has no worst corner yet: run
# make signoff), or names a corner that is not in spec/corners.tcl.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root spec corners.tcl]
set block [lindex $argv 0]
array set opt [list -record [file join $root spec signoff.txt] -spec [file join $root blocks $block spec.tcl]]
foreach {k v} [lrange $argv 1 end] { set opt($k) $v }
proc fail {msg} { puts stderr "ci_corners: $msg"; exit 2 }
if {$block eq ""} { fail "usage: ci_corners.tcl BLOCK [-record FILE] [-spec FILE]" }
set extremes {ss_125_3v0 ff_m40_3v6}
foreach c [concat tt $extremes] { if {![dict exists $corners $c]} { fail "no corner $c in spec/corners.tcl" } }
if {![file isfile $opt(-record)]} { fail "no record of a full sweep ($opt(-record)): run make signoff" }
if {![file isfile $opt(-spec)]} { fail "no spec $opt(-spec)" }
source [file join $here tables.tcl]
set rows [dict get [spec_load $opt(-spec)] rows]
set cell [dict get [spec_load $opt(-spec)] cell]
set f [open $opt(-record)]; set text [read $f]; close $f
if {![regexp -line {^# coverage: every corner and view} $text]} { fail "$opt(-record) is not the record of a full sweep (no '# coverage: every corner and view' line)" }
set at [dict create]
foreach l [split $text \n] {
    if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
    # "<cell>.<row> <verdict> <worst> <class> <margin> <unit> <limit> <at>", as check.tcl's -verdicts
    if {[llength $l] != 8} { fail "$opt(-record): line '$l' is not a verdict line" }
    dict set at [lindex $l 0] [lindex $l 7]
}
set want [concat tt $extremes]
set missing {}
foreach r $rows {
    set name $cell.[lindex $r 0]
    if {![dict exists $at $name]} { lappend missing $name; continue }
    set w [dict get $at $name]
    # a layout row, or one not measured, has no corner
    if {$w in {- layout}} continue
    set c [lindex [split $w /] end]
    if {![dict exists $corners $c]} { fail "$opt(-record): $name worst at '$w', not a corner of spec/corners.tcl" }
    lappend want $c
}
if {[llength $missing]} { fail "no worst corner recorded for [join $missing {, }] in $opt(-record): run make signoff (the full sweep)" }
puts [lmap c [dict keys $corners] {expr {$c in $want ? $c : [continue]}}]
