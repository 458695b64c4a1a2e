# prepost.tcl: every figure of a block's spec table before and after layout,
# side by side with the shift. Parses and prints only (the benches measured).
#
#   tclsh prepost.tcl -spec blocks/X/spec.tcl -run runs/X -corners "tt ss_125_3v0 ..."
#                     [-views "c rc"] [-report runs/X/prepost.md]
#
# For each row with a bench source and each corner asked: the schematic value,
# each extracted view's value and its shift from the schematic (a row held at one
# corner only, like the Monte Carlo, shows that corner). A value that is missing
# or failed prints as such; the gate is scripts/check.tcl, not this table.
set here [file dirname [file normalize [info script]]]
source [file join $here results.tcl]
array set opt {-views "c rc" -report ""}
foreach {k v} $argv { set opt($k) $v }
foreach k {-spec -run -corners} { if {![info exists opt($k)]} { puts stderr "prepost: missing $k"; exit 2 } }
if {$opt(-report) ne ""} { file delete $opt(-report) }
source [file join $here tables.tcl]
spec_use $opt(-spec)

proc fmt {x} {
    if {![string is double -strict $x]} { return $x }
    set a [expr {abs($x)}]
    if {$a >= 1000} { return [format %.0f $x] }
    if {$a >= 10} { return [format %.1f $x] }
    if {$a >= 0.01 || $a == 0} { return [format %.3g $x] }
    return [format %.2e $x]
}
set res [dict create]
foreach v [concat sch $opt(-views)] {
    foreach c $opt(-corners) {
        dict set res $v/$c [read_kv [file join $opt(-run) sim $v $c results.txt]]
    }
}
set hdr "| row | unit | corner | sch |"
set sep "|---|---|---|---|"
foreach v $opt(-views) { append hdr " $v | shift $v |"; append sep "---|---|" }
set out [list "## $cell: before and after layout" "" $hdr $sep]
set seen {}
foreach row $rows {
    lassign $row id class source cmp limit client unit cond opts
    set step [lindex [split $source .] 0]
    if {$source eq "-" || [dict exists $stepfile $step] || $source in $seen} continue
    lappend seen $source
    set rc [expr {[dict exists $opts corners] && [dict get $opts corners] ne "ran" ? [dict get $opts corners] : $opt(-corners)}]
    foreach c $opt(-corners) {
        if {$c ni $rc} continue
        set s [result_value [dict get $res sch/$c] $source]
        set line "| $id | $unit | $c | [fmt $s] |"
        foreach v $opt(-views) {
            set x [result_value [dict get $res $v/$c] $source]
            set d [expr {[string is double -strict $x] && [string is double -strict $s] ? [fmt [expr {$x - $s}]] : ""}]
            append line " [fmt $x] | $d |"
        }
        lappend out $line
    }
}
puts [join $out \n]
if {$opt(-report) ne ""} {
    source [file join $here header.tcl]
    set absent {}
    foreach k [dict keys $res] { if {![file exists [file join $opt(-run) sim $k results.txt]]} { lappend absent $k } }
    set head [report_header "$cell: before and after layout" "sch $opt(-views)" $opt(-corners) $absent]
    set f [open $opt(-report) w]; puts $f [join [concat $head $out] \n]; close $f
}
