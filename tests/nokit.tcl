# nokit.tcl: with no kit at $PDK_ROOT/ihp-sg13g2, every step that needs the kit
# says "nokit" and fails; none passes silently. The steps are every target of
# every block's `make help` (blocks/*/Makefile: obuf, ota2, ...), the top-level
# signoff and runner-speed, and the test scripts that read the kit.
# help and clean are housekeeping. lint is kit-free (it reads the netlist): it may
# pass, but a failure must still say nokit. hand holds the hand analysis to the
# typical simulation, so it needs the kit like every other step.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set tclsh [info nameofexecutable]
set nowhere /nonexistent/pdk
set kitfree {lint}
set steps {}
set nblocks 0
foreach mk [lsort [glob blocks/*/Makefile]] {
    set b [file dirname $mk]
    incr nblocks
    set targets {}
    foreach line [split [exec make -s --no-print-directory -C $b help] \n] {
        if {[regexp {^\s+([a-z][a-z0-9_-]*)\s} $line -> t]} { lappend targets $t }
    }
    if {![llength $targets]} { puts "BAD  $b: make help lists no target"; exit 1 }
    foreach t $targets {
        if {$t in {help clean}} continue
        lappend steps [list "make -C $b $t" [list make --no-print-directory -C $b $t PDK_ROOT=$nowhere] \
                           [expr {$t in $kitfree}]]
    }
}
foreach t {signoff runner-speed} {
    lappend steps [list "make $t" [list make --no-print-directory $t PDK_ROOT=$nowhere] 0]
}
foreach t {check_cases limit_cases brief} {
    lappend steps [list "tests/$t.tcl" [list env PDK_ROOT=$nowhere $tclsh tests/$t.tcl] 0]
}
set bad 0
set nkit 0
foreach s $steps {
    lassign $s name cmd free
    set rc [catch {exec {*}$cmd 2>@1} out]
    set said [expr {[string first nokit $out] >= 0}]
    if {$free} {
        if {$rc && !$said} { puts "BAD  $name: kit-free step failed without saying nokit"; incr bad }
        continue
    }
    incr nkit
    if {!$rc || !$said} {
        puts "BAD  $name: [expr {$rc ? {failed without saying nokit} : {passed with no kit}}]"
        incr bad
    }
}
puts "nokit: $nblocks blocks, $nkit kit steps, each says nokit and fails; $bad do not"
exit [expr {$bad ? 1 : 0}]
