# runner_speed.tcl: a benchmark, not a test. Runs the same bench runs through
# scripts/runbench.tcl once with one job and once with -jobs N (default: nproc)
# in one invocation, and prints both wall times, the speed-up and the speed-up
# per job. Nothing passes or fails on the times.
#
#   tclsh runner_speed.tcl [-block blocks/obuf] [-jobs N] [-corners "tt ss_125_3v0 ff_m40_3v6"] [-benches "..."]
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
array set opt [list -block [file join $root blocks obuf] -jobs 0 -corners "tt ss_125_3v0 ff_m40_3v6" -benches ""]
foreach {k v} $argv { set opt($k) $v }
set block [file normalize $opt(-block)]
set cell [file tail $block]
if {$opt(-jobs) <= 0} { if {[catch {set opt(-jobs) [string trim [exec nproc]]}]} { set opt(-jobs) 2 } }
if {$opt(-benches) eq ""} {
    set opt(-benches) [lmap f [lsort [glob -directory $block/bench *.spice]] {file rootname [file tail $f]}]
}
set tclsh [info nameofexecutable]
set out [file join $root runs runner_speed]
set t {}
foreach j [list 1 $opt(-jobs)] {
    file delete -force $out/jobs$j
    set t0 [clock milliseconds]
    exec $tclsh $here/runbench.tcl -block $block -cell $cell -view sch -netlist $block/netlist/$cell.spice \
        -corners $opt(-corners) -benches $opt(-benches) -out $out/jobs$j -jobs $j
    lappend t [expr {([clock milliseconds] - $t0) / 1000.0}]
}
lassign $t ts tp
set n [expr {[llength $opt(-corners)] * [llength $opt(-benches)]}]
set sp [expr {$ts / $tp}]
puts [format "runner_speed: %d runs; 1 job %.1f s, %d jobs %.1f s; speed-up %.2f, %.2f x jobs" \
          $n $ts $opt(-jobs) $tp $sp [expr {$sp / $opt(-jobs)}]]
