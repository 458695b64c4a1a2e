# check_cases.tcl: golden cases for scripts/check.tcl. Each folder in
# tests/cases/check/ holds a run (results per corner, with the corner lines every
# bench writes), a not-yet-met list and, in `expect`, the exit code the checker
# must give (0 lists agree, 1 a miss not listed / a listed row now met / a bench
# at another corner, 2 a list row that may not stand there) and on the next
# line the text its output must hold: the reason it gives, so that a case
# failing for another reason than the one it plants is caught. The toy spec is
# tests/cases/check/spec.tcl, or the one a case names in its file `spec`
# (spec_c.tcl: an extracted view, for the wiring of each corner and the
# post-layout view run where its binding twin is worst). Needs the kit's
# corner libraries.
set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/kitcorner.tcl
source $root/scripts/kit.tcl
set why [kit_nokit]; if {$why ne ""} { puts $why; exit 2 }
set cases [file join $root tests cases check]
set tclsh [info nameofexecutable]
set bad 0
# (bench/ holds the toy spec's decks, read for their echo lines, not a case)
foreach dir [lsort [glob -type d $cases/*]] {
    if {[file tail $dir] eq "bench"} continue
    set f [open $dir/expect]; set lines [split [string trim [read $f]] \n]; close $f
    set want [string trim [lindex $lines 0]]
    set reason [string trim [lindex $lines 1]]
    # a case may name a spec of its own (file `spec`: spec_c.tcl, with an extracted view)
    set spec spec.tcl
    if {[file exists $dir/spec]} { set f [open $dir/spec]; set spec [string trim [read $f]]; close $f }
    # a case may name a folder of its run whose files count as generated (file
    # `generated`): each must then carry its record
    set gen {}
    if {[file exists $dir/generated]} { set f [open $dir/generated]; set gen [list -generated $dir/[string trim [read $f]]]; close $f }
    set rc [catch {exec $tclsh $root/scripts/check.tcl -spec $cases/$spec -run $dir/run \
                   -notmet $dir/notmet.txt -allcorners {tt ss_125_3v0 ff_m40_3v6} {*}$gen} out]
    set got [expr {$rc ? [lindex $::errorCode 2] : 0}]
    set said [expr {$reason ne "" && [string first $reason $out] >= 0}]
    set ok [expr {$got eq $want && $said}]
    puts "[expr {$ok ? {ok  } : {BAD }}] [file tail $dir]: checker exit $got, expected $want[expr {$said ? {} : "; no '$reason' in its output"}]"
    if {!$ok} { incr bad; puts $out }
}
exit [expr {$bad ? 1 : 0}]
