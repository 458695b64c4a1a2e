# input_cases.tcl: bad input never passes. Each case is a bad input a user can
# give; each must stop with a named error (exit 2, no Tcl traceback) or keep
# every earlier result, as the case says:
#   - every bad table in tests/cases/tables/ (spec rows and cross-check pairs),
#     through scripts/tables.tcl and, for one of each, through check.tcl and
#     xcheck.tcl, whose earlier report must be gone;
#   - check and xcheck asked for an unknown corner or view;
#   - runbench (on the toy block tests/cases/input/toyblk) asked for an unknown
#     corner or bench: nothing deleted; a partial run (-benches a) keeps b's
#     results; two runs on one folder at once: the second stops at once
#     ("busy"), the first ends with its results; a bench that ran but wrote no
#     number for a figure the tables read is a failed run naming the figure;
#   - a check that crashes leaves no report behind.
# The kit and its stale inputs: tests/nokit.tcl; stale results: check_cases.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/kit.tcl
set why [kit_nokit]; if {$why ne ""} { puts $why; exit 2 }
set ::env(PDK) ihp-sg13g2
set tclsh [info nameofexecutable]
set work [file join $root runs tests input]
file delete -force $work
file mkdir $work
proc slurp {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }
proc spit {fn t} { file mkdir [file dirname $fn]; set f [open $fn w]; puts -nonewline $f $t; close $f }
set bad 0
set n 0
proc verdict {name ok why} {
    incr ::n
    if {$ok} { puts "ok   $name" } else { puts "BAD  $name: $why"; incr ::bad }
}
# run a command: {exit output}
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    if {$rc} { set rc [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 99}] }
    return [list $rc $out]
}
# a named error: exit 2, the text, no traceback
proc named {name res text} {
    lassign $res rc out
    set tb [expr {[string first "while executing" $out] >= 0 || [string first "invoked from within" $out] >= 0}]
    verdict $name [expr {$rc == 2 && [string first $text $out] >= 0 && !$tb}] \
        "exit $rc[expr {$tb ? ", a traceback" : ""}], want 2 and '$text':\n    [join [lrange [split $out \n] 0 5] "\n    "]"
}

# 1. the bad tables: the case's first line says what the loader must say
foreach f [lsort [glob tests/cases/tables/*.tcl]] {
    set expect [string trim [string range [lindex [split [slurp $f] \n] 0] [string length "# expect:"] end]]
    set res [run $tclsh scripts/tables.tcl $f]
    if {$expect eq "ok"} {
        verdict "table [file tail $f]" [expr {[lindex $res 0] == 0}] "a good table refused: [lindex $res 1]"
    } else {
        named "table [file tail $f]" $res $expect
    }
}
# through the gates: a spec row with a class typo, a pair with a bad kind; the
# reports of an earlier run must be gone
set run0 [file join $work gate]
spit $run0/report.md "check PASS (an earlier run)\n"
spit $run0/xcheck.md "xcheck PASS (an earlier run)\n"
named "check on a class typo" [run $tclsh scripts/check.tcl -spec tests/cases/tables/spec_class_typo.tcl -run $run0 \
    -notmet spec/not-yet-met.txt -report $run0/report.md] "row iq: class 'bindng' is neither binding nor stretch"
verdict "check on a bad table leaves no report" [expr {![file exists $run0/report.md]}] "the earlier report.md is still there"
named "xcheck on a bad kind" [run $tclsh scripts/xcheck.tcl -pairs tests/cases/tables/xcheck_kind.tcl -run $run0 \
    -report $run0/xcheck.md] "pair gain: kind 'relative' is neither abs nor rel"
verdict "xcheck on a bad table leaves no report" [expr {![file exists $run0/xcheck.md]}] "the earlier xcheck.md is still there"
# 2. unknown names on the command line
named "check, unknown corner" [run $tclsh scripts/check.tcl -spec tests/cases/tables/spec.tcl -run $run0 \
    -notmet spec/not-yet-met.txt -corners "tt xx_bogus"] "unknown corner 'xx_bogus' (the corners: tt ss_m40_3v0"
named "check, unknown view" [run $tclsh scripts/check.tcl -spec tests/cases/tables/spec.tcl -run $run0 \
    -notmet spec/not-yet-met.txt -views "sch rcx"] "unknown view 'rcx' (the views of toy: sch c)"
named "xcheck, unknown corner" [run $tclsh scripts/xcheck.tcl -pairs tests/cases/tables/xcheck.tcl -run $run0 \
    -corners "xx_bogus"] "unknown corner 'xx_bogus' (the corners: tt"

# 3. runbench on the toy block
set blk tests/cases/input/toyblk
set rb [list $tclsh scripts/runbench.tcl -block $blk -cell toyblk -netlist $blk/netlist/toyblk.spice -jobs 2]
set out [file join $work sim]
set res [run {*}$rb -corners tt -benches "a b" -out $out]
verdict "runbench a b at tt" [expr {[lindex $res 0] == 0}] [lindex $res 1]
set merged [file join $out sch tt results.txt]
set before [slurp $merged]
set bmtime [file mtime $out/sch/tt/b/results.txt]
named "runbench, unknown corner" [run {*}$rb -corners "tt xx_bogus" -benches "a b" -out $out] "unknown corner 'xx_bogus' (the corners: tt"
named "runbench, unknown bench" [run {*}$rb -corners tt -benches "a bogus" -out $out] "unknown bench 'bogus' (the benches of toyblk: a b slow)"
verdict "runbench, bad names delete nothing" [expr {[slurp $merged] eq $before && [file exists $out/sch/tt/a/results.txt] && [file exists $out/sch/tt/b/a.log] == 0 && [file exists $out/sch/tt/b/b.log]}] "results changed or lost"
# partial: a again, b's results stay
set res [run {*}$rb -corners tt -benches a -out $out]
set after [slurp $merged]
verdict "runbench -benches a keeps b" [expr {[lindex $res 0] == 0 && [regexp -line {^b\.y_v 1$} $after] && [regexp -line {^b\.status ok$} $after] \
    && [regexp -line {^a\.status ok$} $after] && [file mtime $out/sch/tt/b/results.txt] == $bmtime}] "merged file now:\n$after"
# two at once: the second stops at once and names the first; the first ends well
set lockout [file join $work lock]
set first [open |[list {*}$rb -corners tt -benches slow -out $lockout 2>@1] r]
set polls 0
while {![file exists $lockout/.lock] && $polls < 5000} { after 2; incr polls }
set res [run {*}$rb -corners tt -benches slow -out $lockout]
set still [file exists $lockout/.lock]
set out1 [read $first]
set rc1 [catch {close $first}]
named "runbench, a second run on a busy folder" $res "busy: [file normalize $lockout] is in use by process"
verdict "the second started while the first ran" $still "the first had ended before the second started (the case did not test the lock)"
verdict "the first run ends with its results" [expr {!$rc1 && [regexp -line {^slow\.status ok$} [slurp $lockout/sch/tt/results.txt]] && ![file exists $lockout/.lock]}] \
    "first run exit $rc1, lock left: [file exists $lockout/.lock]:\n$out1"
# a figure the tables read, not written (the echo goes to another file): a failed run
set noecho [file join $work noecho]
file copy $blk $noecho
spit $noecho/bench/a.spice [string map {{> results.txt} {> result.txt}} [slurp $blk/bench/a.spice]]
set res [run $tclsh scripts/runbench.tcl -block $noecho -cell toyblk -netlist $blk/netlist/toyblk.spice -jobs 1 \
    -corners tt -benches a -out [file join $work noecho_sim]]
verdict "runbench, a figure not written" [expr {[lindex $res 0] == 1 && [string first "tt a FAILED: no result lines" [lindex $res 1]] >= 0}] [lindex $res 1]
spit $noecho/bench/a.spice [string map {{echo "x_v $&x_v" > results.txt} "echo \"n_v 1\" > results.txt\necho \"x_v \$&x_v\" > other.txt"} [slurp $blk/bench/a.spice]]
set res [run $tclsh scripts/runbench.tcl -block $noecho -cell toyblk -netlist $blk/netlist/toyblk.spice -jobs 1 \
    -corners tt -benches a -out [file join $work noecho_sim]]
verdict "runbench, one figure of several not written" [expr {[lindex $res 0] == 1 && [string first "tt a FAILED: no number for x_v" [lindex $res 1]] >= 0}] [lindex $res 1]

# 4. a check that crashes (its results file is a folder) leaves no report
set crash [file join $work crash]
file mkdir $crash/sim/sch/tt/results.txt
spit $crash/report.md "check PASS (an earlier run)\n"
set res [run $tclsh scripts/check.tcl -spec $blk/spec.tcl -run $crash -notmet spec/not-yet-met.txt -corners tt -report $crash/report.md]
verdict "a check that crashes leaves no report" [expr {[lindex $res 0] != 0 && ![file exists $crash/report.md]}] "exit [lindex $res 0], report.md [expr {[file exists $crash/report.md] ? {still there} : {gone}}]"

puts "input cases: $n, [expr {$n - $bad}] hold, $bad do not"
exit [expr {$bad ? 1 : 0}]
