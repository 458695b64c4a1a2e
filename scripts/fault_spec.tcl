# fault_spec.tcl: planted netlist fault. Scales one parameter of one device in a
# copy of the netlist (in a run folder), runs the named benches at the given
# corners (default tt) and asks the spec checker for the verdict on one row.
# Passes (exit 0) only when that row misses; with -side, only when that result
# (one side of the row, e.g. swing.swing_hi_mv) is itself past the row's limit.
#
#   tclsh fault_spec.tcl -block DIR -cell NAME -device XCC -param w -scale 0.25 \
#         -row pm -benches "op loop" [-corners "tt"] [-side bench.result] -out DIR
set here [file dirname [file normalize [info script]]]
array set opt {-corners tt -side ""}
foreach {k v} $argv { set opt($k) $v }
set name "$opt(-device).$opt(-param)x$opt(-scale)"
set out [file normalize $opt(-out)]
file delete -force $out
file mkdir $out

# the change: <param>=<value><unit> on the device's line, scaled
set src [file join $opt(-block) netlist $opt(-cell).spice]
set f [open $src]; set text [read $f]; close $f
set lines {}
set hit 0
foreach line [split $text \n] {
    if {[lindex $line 0] eq $opt(-device)} {
        set re "(\\s$opt(-param)=)(\[0-9.eE+-\]+)(\[a-z\]*)"
        if {[regexp $re $line -> key num unit]} {
            set new [expr {$num * $opt(-scale)}]
            regsub $re $line "\\1$new\\3" line
            set hit 1
        }
    }
    lappend lines $line
}
if {!$hit} { puts "fault $name: device or parameter not found in $src"; exit 1 }
set f [open $out/$opt(-cell).spice w]; puts -nonewline $f [join $lines \n]; close $f

set tclsh [info nameofexecutable]
# a run that fails outright is also a miss for the checker, so ignore the exit code
catch {exec $tclsh $here/runbench.tcl -block $opt(-block) -cell $opt(-cell) -view sch \
           -netlist $out/$opt(-cell).spice -corners $opt(-corners) -benches $opt(-benches) -out $out/sim >@ stdout}
catch {exec $tclsh $here/check.tcl -spec [file join $opt(-block) spec.tcl] -run $out \
           -notmet [file join $here .. spec not-yet-met.txt] -views sch -corners $opt(-corners) \
           -verdicts $out/verdicts.txt > $out/check.txt}
set verdict none
set f [open $out/verdicts.txt]
foreach line [split [read $f] \n] {
    if {[lindex $line 0] eq "$opt(-cell).$opt(-row)"} { set verdict [lindex $line 1] }
}
close $f
set side ""
if {$verdict eq "miss" && $opt(-side) ne ""} {
    # the named side must be the one past the limit, at one of the corners run
    source [file join $here results.tcl]
    set i [interp create]; $i eval [list source [file join $opt(-block) spec.tcl]]
    set row [lsearch -inline -index 0 [$i eval {set rows}] $opt(-row)]; interp delete $i
    lassign [lrange $row 3 4] cmp limit
    set past {}
    foreach c $opt(-corners) {
        set x [result_value [read_kv [file join $out sim sch $c results.txt]] $opt(-side)]
        if {[string is double -strict $x] && ($cmp eq "max" ? $x > $limit : $x < $limit)} { lappend past "$c $x" }
    }
    if {![llength $past]} { set verdict "miss, but $opt(-side) is within $limit" } else { set side ", $opt(-side) [join $past {, }]" }
}
if {$verdict eq "miss"} {
    puts "fault $name: caught (row $opt(-row) miss at $opt(-corners)$side)"
    exit 0
}
puts "fault $name: NOT caught (row $opt(-row) $verdict)"
exit 1
