# nokit.tcl: with no kit at $PDK_ROOT/ihp-sg13g2, every step that needs the kit
# says "nokit" and fails; none passes silently. The steps are every target of
# every block's `make help` (blocks/*/Makefile: obuf, ota2, ...), the top-level
# signoff and runner-speed, and the test scripts that read the kit.
# Two kit states: no folder (/nonexistent/pdk), over every step; and a folder
# that is there but empty (runs/tests/nokit_empty/ihp-sg13g2, made fresh here): a
# kit that lacks what scripts/kit.tcl lists is no kit, and the step must also name
# a missing kit file or the folder holding one. The empty kit runs one block
# target of each kind (sim, postsim, drc, lvs, pex, check, xcheck, tstep, signoff,
# a fault: the first block that has it), the top-level targets and the test
# scripts, not every target: over every one this test took 2.4 times as long as
# before the empty kit (this way 1.6 times), and every target reaches the kit
# through the same need_kit.
# .ci/setup in both states: exactly one line says nokit, and no other line blames
# KLayout (run_drc.py, the klayout module) for what the kit lacks.
# help and clean are housekeeping. lint is kit-free (it reads the netlist): it may
# pass, but a failure must still say nokit. hand holds the hand analysis to the
# typical simulation, so it needs the kit like every other step.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/kit.tcl
set tclsh [info nameofexecutable]
set nowhere /nonexistent/pdk
set empty [file join $root runs tests nokit_empty]
file delete -force $empty
file mkdir [file join $empty ihp-sg13g2]

# what the empty kit lacks, as a step may name it: a listed file or its folder
set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set env(PDK_ROOT) $empty
set lacks {}
foreach f [kit_missing] { lappend lacks $f [file dirname $f] }
set lacks [lsort -unique $lacks]
if {$saved eq ""} { unset env(PDK_ROOT) } else { set env(PDK_ROOT) $saved }

# the make steps write under a run folder of this test's own (RUNS): a
# prerequisite made before need_kit stops a step (bias's renamed netlist) must
# not land in the blocks' run folders, where it would hide a step that reads
# it without making it (issue 43)
set ownruns [file join $root runs tests nokit_runs]
file delete -force $ownruns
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
        lappend steps [list "make -C $b $t" [list make --no-print-directory -C $b $t PDK_ROOT=%K RUNS=$ownruns] \
                           [expr {$t in $kitfree}] [regsub {^fault_.*} $t fault]]
    }
}
foreach t {signoff runner-speed} {
    lappend steps [list "make $t" [list make --no-print-directory $t PDK_ROOT=%K RUNS=$ownruns] 0 top]
}
foreach t {check_cases input_cases limit_cases brief} {
    lappend steps [list "tests/$t.tcl" [list env PDK_ROOT=%K $tclsh tests/$t.tcl] 0 top]
}
# the empty kit's share: the first block step of each kind, and every top-level one
set reps {}
set seen {}
foreach s $steps {
    set kind [lindex $s 3]
    if {$kind eq "top"} { lappend reps $s; continue }
    if {$kind ni {sim postsim drc lvs pex check xcheck tstep signoff fault} || $kind in $seen} continue
    lappend seen $kind
    lappend reps $s
}

# does the output name something the empty kit lacks?
proc names_lack {out} {
    foreach p $::lacks { if {[string first $p $out] >= 0} { return 1 } }
    return 0
}

set bad 0
foreach {state pdk run} [list nokit $nowhere $steps empty $empty $reps] {
    set count($state) 0
    foreach s $run {
        lassign $s name cmd free
        set rc [catch {exec {*}[string map [list %K $pdk] $cmd] 2>@1} out]
        set said [expr {[string first nokit $out] >= 0}]
        if {$free} {
            if {$rc && !$said} { puts "BAD  $name ($state): kit-free step failed without saying nokit"; incr bad }
            continue
        }
        incr count($state)
        if {!$rc || !$said} {
            puts "BAD  $name ($state): [expr {$rc ? {failed without saying nokit} : {passed with no kit}}]"
            incr bad
        } elseif {$state eq "empty" && ![names_lack $out]} {
            puts "BAD  $name ($state): says nokit but names no missing kit file"
            incr bad
        }
    }
    # .ci/setup: one nokit line; the KLayout check needs the kit, so it must not run
    set rc [catch {exec env PDK_ROOT=$pdk bash -c {source .ci/setup} 2>@1} out]
    set lines [split $out \n]
    set said [lsearch -all -inline $lines *nokit*]
    set blame [lsearch -all -inline -regexp $lines {(?i)klayout module|run_drc}]
    incr count($state)
    if {!$rc} {
        puts "BAD  .ci/setup ($state): passed with no kit"; incr bad
    } elseif {[llength $said] != 1} {
        puts "BAD  .ci/setup ($state): [llength $said] lines say nokit, want 1"; incr bad
    } elseif {[llength [lsearch -all -inline -exact -not $blame [lindex $said 0]]]} {
        puts "BAD  .ci/setup ($state): blames another tool: [lindex $blame 0]"; incr bad
    } elseif {$state eq "empty" && ![names_lack $out]} {
        puts "BAD  .ci/setup ($state): says nokit but names no missing kit file"; incr bad
    }
}
puts "nokit: $nblocks blocks, $count(nokit) kit steps with no kit and $count(empty) with an empty kit\
      (naming a missing file), .ci/setup included, each says nokit and fails; $bad do not"
exit [expr {$bad ? 1 : 0}]
