# nokit.tcl: with no kit at $PDK_ROOT/ihp-sg13g2, every step that needs the kit
# says "nokit" and fails; none passes silently. The steps are every target of
# every block's `make help` (but help, clean and the kit-free lint and hand),
# the top-level signoff, and the test scripts that read the kit.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set tclsh [info nameofexecutable]
set nowhere /nonexistent/pdk
set steps {}
foreach mk [lsort [glob blocks/*/Makefile]] {
    set b [file dirname $mk]
    foreach line [split [exec make -s -C $b help] \n] {
        set t [lindex $line 0]
        if {$t eq "" || $t in {help clean lint hand}} continue
        lappend steps [list "make -C $b $t" [list make -C $b $t PDK_ROOT=$nowhere]]
    }
}
lappend steps [list "make signoff" [list make signoff PDK_ROOT=$nowhere]]
foreach t {check_cases limit_cases brief} {
    lappend steps [list "tests/$t.tcl" [list env PDK_ROOT=$nowhere $tclsh tests/$t.tcl]]
}
set bad 0
foreach s $steps {
    lassign $s name cmd
    set rc [catch {exec {*}$cmd 2>@1} out]
    if {!$rc || [string first nokit $out] < 0} {
        puts "BAD  $name: [expr {$rc ? {failed without saying nokit} : {passed with no kit}}]"
        incr bad
    }
}
puts "nokit: [llength $steps] kit steps, each says nokit and fails; $bad do not"
exit [expr {$bad ? 1 : 0}]
