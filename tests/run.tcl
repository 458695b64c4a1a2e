# tests/run.tcl: the project's tests, in order. Each test is a command run from
# the repository root with its log in runs/tests/<name>.log; it passes on exit 0
# (and, where given, when its output holds an expected text).
#
# The block-independent tests run once; every block (blocks/*/Makefile) gets
# one test per make target it has, named <block>.<target> (obuf.sim, ota2.drc),
# in the flow's order. The targets a block has are read from its `make help`,
# so a block gains its layout tests when its Makefile gains the targets; the
# test <block>.targets fails when a block lists a target that no test runs, or
# lacks one that every block (or every block with a layout) must have.
# Prints every block's spec table and cross-check table, the not-yet-met list,
# then "N passed, N failed".
#
#   tclsh tests/run.tcl [pattern ...]   (no pattern: all tests; else the tests
#                                        whose name matches one, e.g. 'ota2.*')

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join $root scripts kit.tcl]
source [file join $root scripts steps.tcl]
set kit [kit_root]
set kitwhy [kit_nokit]
set logs [file join $root runs tests]
file mkdir $logs
set tclsh [info nameofexecutable]

# A block's targets in the order they run (each step reads what the one before
# wrote: size and hand read the typical sim, drc/lvs/pex the layout, postsim
# the extraction, check and xcheck every result), then its planted faults
# (fault_*, in make help's order). The steps of the block's sign-off (SIGNOFF
# in its Makefile, as make signoff runs them) come first, in the sign-off's
# order, and when every test of the block runs, from no run folder of the
# block: as `make signoff` runs them on a clean clone, so a step that reads a
# file no earlier step wrote fails here (issue 43: bias's layout step read a
# netlist that only an unrelated earlier test had made). The block's other
# targets of this order follow. Expected text in the output, where exit 0 is
# not enough.
set order {lint sim size hand layout drc lvs width pex postsim check xcheck mutate tstep}
# checks on the checks, which a sign-off may leave out; every other step of
# the order that a block has is one of its sign-off's
set not_signoff {mutate tstep}
set expect_text {hand {hand PASS} check {check PASS} xcheck {xcheck PASS} mutate {mutate PASS} tstep {tstep PASS}}
# targets that are not tests: aggregates of the tests above, the picture
# (needs ImageMagick, which no test needs), housekeeping
# prepost is a report (before and after layout, side by side) with no verdict:
# written at the end for the log, never counted as a test
set not_tests {help clean faults signoff png prepost}
# every block has these; a block with a layout also has the physical ones
set must_all {lint sim hand check xcheck mutate tstep}
set must_layout {layout drc lvs pex postsim}
# tests that need no kit (the others fail with "nokit" when it is missing)
set kitfree_pat {nokit gate_cases hand_cases list pairs prereqs *.targets *.lint}

set blocks [lmap mk [lsort [glob blocks/*/Makefile]] {file tail [file dirname $mk]}]

# <block>.targets, run in this process: the block's make help against the order
proc targets_test {block} {
    global order not_tests must_all must_layout
    set have $::help($block)
    if {[info exists ::helperr($block)]} { return -code error "make help failed: $::helperr($block)" }
    set why {}
    foreach t $have {
        if {$t ni $order && $t ni $not_tests && ![string match fault_* $t]} {
            lappend why "make help lists '$t', which no test runs (add it to tests/run.tcl's order)"
        }
    }
    set must $must_all
    if {"layout" in $have} { lappend must {*}$must_layout }
    foreach t $must { if {$t ni $have} { lappend why "no '$t' target" } }
    if {![llength [lsearch -all -inline $have fault_*]]} { lappend why "no planted fault (fault_*)" }
    # the sign-off's steps: the block's own, each a step of the order, in its order
    if {[info exists ::signofferr($block)]} {
        lappend why "its sign-off steps (SIGNOFF) cannot be read: $::signofferr($block)"
    } else {
        lappend why {*}[signoff_problems $order $::not_signoff $not_tests $have $::signoff($block)]
    }
    # the root Makefile's sign-off must reach every block
    set f [open Makefile]; set mk [read $f]; close $f
    if {![regexp -line {^BLOCKS\s*:=\s*(.*)$} $mk -> listed] || $block ni $listed} {
        lappend why "not in the root Makefile's BLOCKS (make signoff would skip it)"
    }
    if {[llength $why]} { return -code error [join $why \n] }
    return "targets: $block: [llength $have] targets, each run by a test or an aggregate of them"
}

# name  command  [text the output must hold]; a command "proc ..." runs in-process
set tests [list \
    nokit         "$tclsh tests/nokit.tcl" "" \
    gate_cases    "$tclsh tests/gate_cases.tcl" "" \
    checker_cases "$tclsh tests/check_cases.tcl" "" \
    input_cases   "$tclsh tests/input_cases.tcl" "" \
    limit_cases   "$tclsh tests/limit_cases.tcl" "" \
    tstep_cases   "$tclsh tests/tstep_cases.tcl" "" \
    hand_cases    "$tclsh tests/hand_cases.tcl" "" \
    fault_cases   "$tclsh tests/fault_cases.tcl" "" \
    list          "$tclsh tests/list.tcl" "" \
    pairs         "$tclsh tests/pairs.tcl" "" \
    prereqs       "$tclsh tests/prereqs.tcl" "" \
]
# CI's short form of the statement of work: each block at tt, the speed
# extremes and the corner where each of its rows was worst in the last full
# sweep (make signoff's record, spec/signoff.txt; scripts/ci_corners.tcl). The
# full sweep over every corner is make signoff, not this.
foreach b $blocks {
    if {[catch {exec $tclsh scripts/ci_corners.tcl $b 2>@1} cic($b)]} {
        set cicerr($b) [lindex [split [string trim $cic($b)] \n] 0]
    }
}
foreach b $blocks {
    set help($b) {}
    if {[catch {exec make -s --no-print-directory -C blocks/$b help} out]} {
        set helperr($b) $out
    } else {
        foreach line [split $out \n] {
            if {[regexp {^\s+([a-z][a-z0-9_-]*)\s} $line -> t]} { lappend help($b) $t }
        }
    }
    # the sign-off's steps, as make signoff reads them from the block's Makefile
    set signoff($b) {}
    if {[catch {signoff_steps blocks/$b} out]} { set signofferr($b) $out } else { set signoff($b) $out }
    lappend tests $b.targets "proc targets_test $b" ""
    # a block whose CI corners cannot be had runs nothing: each of its tests fails, saying why
    set mk [expr {[info exists cicerr($b)] ? "echo '$cicerr($b)'; exit 2; :" : "make -C blocks/$b"}]
    set cc [expr {[info exists cicerr($b)] ? "" : " CORNERS='$cic($b)'"}]
    # the sign-off's steps in its order, then the block's other steps in the flow's
    set seq {}
    foreach t $signoff($b) { if {$t in $order && $t ni $seq} { lappend seq $t } }
    foreach t $order { if {$t ni $seq} { lappend seq $t } }
    foreach t $seq {
        if {$t in $help($b)} {
            lappend tests $b.$t "$mk $t$cc" \
                [expr {[dict exists $expect_text $t] ? [dict get $expect_text $t] : ""}]
        }
    }
    foreach t $help($b) {
        if {[string match fault_* $t]} { lappend tests $b.$t "$mk $t$cc" "caught" }
    }
}
# the cases handed over with the issues (tests/fixtures/cases), each on a copy
# of the repository that takes the blocks' run folders: after the blocks
lappend tests handed_cases "$tclsh tests/handed_cases.tcl" ""
# the brief reads obuf's bench results: after the blocks
lappend tests brief "$tclsh tests/brief.tcl" ""

proc selected {name} {
    if {![llength $::argv]} { return 1 }
    foreach p $::argv { if {[string match $p $name]} { return 1 } }
    return 0
}
proc kitfree {name} {
    foreach p $::kitfree_pat { if {[string match $p $name]} { return 1 } }
    return 0
}

foreach b $blocks {
    puts "ci corners: $b: [expr {[info exists cicerr($b)] ? "none: $cicerr($b)" : $cic($b)}]"
}
set passed 0
set failed 0
set failures {}
set ran_blocks {}
set stepv [dict create]
set t0 [clock seconds]
foreach {name cmd expect} $tests {
    if {![selected $name]} continue
    set b [lindex [split $name .] 0]
    if {$b in $blocks && $b ni $ran_blocks} {
        lappend ran_blocks $b
        # every test of the block runs: from no run folder of it, as on a clean clone
        set all 1
        foreach {n c e} $tests { if {[string match $b.* $n] && ![selected $n]} { set all 0; break } }
        if {$all && [file exists [file join $root runs $b]]} {
            file delete -force [file join $root runs $b]
            puts "runs/$b removed: the block's steps run from no run folder, in its sign-off's order"
        }
    }
    set start [clock seconds]
    set log [file join $logs $name.log]
    if {$kitwhy ne "" && ![kitfree $name]} {
        # no kit: every kit test fails and says why, never a silent pass
        puts "FAIL $name: $kitwhy"
        if {$b in $blocks} { dict lappend stepv $b [join [lrange [split $name .] 1 end] .] nokit }
        incr failed
        lappend failures $name
        continue
    }
    if {[lindex $cmd 0] eq "proc"} {
        set rc [catch {{*}[lrange $cmd 1 end]} out]
        set f [open $log w]; puts $f $out; close $f
    } else {
        # streamed: a long step shows its runs' progress (every 50th) as it goes
        lassign [step_run $cmd $log $name] rc out
    }
    set ok [expr {$rc == 0 && ($expect eq "" || [string first $expect $out] >= 0)}]
    set secs [expr {[clock seconds] - $start}]
    if {$b in $blocks} { dict lappend stepv $b [join [lrange [split $name .] 1 end] .] [expr {$ok ? "ok" : "FAIL"}] }
    if {$ok} {
        puts "PASS $name (${secs} s)"
        incr passed
    } else {
        set tail [join [lrange [split [string trim $out] \n] end-5 end] "\n    "]
        puts "FAIL $name (${secs} s): see $log\n    $tail"
        incr failed
        lappend failures $name
    }
    # the fault lines and sign-off summaries are worth reading in the CI log
    foreach line [split $out \n] {
        if {[regexp {^(fault |ok   c-|BAD  c-|handed cases:|drc_errors|lvs_match|devices_|netgen_match|runbench: .* ok,|nokit:|gate cases:|limit cases:|tstep cases:|tstep (PASS|FAIL)|hand cases:|hand (PASS|FAIL)|input cases:|fault cases:|list:|pairs:|prereqs:|not applicable:|release|brief:|xcheck:|gds_bbox:|lint:|targets:|metal_width_pass|size:)} $line]} {
            puts "    $line"
        }
    }
}

# every block's spec table and cross-checks as this run wrote them (a report
# left by an earlier run is not shown), and the not-yet-met list
if {![llength $argv]} { set ran_blocks $blocks }
foreach b $ran_blocks {
    foreach {report what} [list runs/$b/report.md "spec table" runs/$b/xcheck.md "cross-check table" runs/$b/tstep.md "time-step table" runs/$b/prepost.md "before/after layout table" runs/$b/mutate.md "mutation table"] {
        # a block without the step (no prepost: no layout yet) has nothing to show
        if {[file tail $report] eq "prepost.md" && "prepost" ni $::help($b)} continue
        if {[file tail $report] eq "prepost.md"} { catch {exec make -s --no-print-directory -C blocks/$b prepost > /dev/null 2>@1} }
        if {[file exists $report] && [file mtime $report] >= $t0} {
            set f [open $report]; puts "\n[read $f]"; close $f
        } else {
            puts "\nno $b $what from this run: the step did not run or stopped before writing it"
        }
    }
}
# the list, group by group; an empty group says so
source [file join $root scripts notmet.tcl]
set nmfile [file join $root spec not-yet-met.txt]
set nmentries [notmet_read $nmfile]
puts "Committed not-yet-met list (spec/not-yet-met.txt):"
foreach h [notmet_headers $nmfile] {
    lassign $h g header
    puts "  -- $header --"
    set in [lsearch -all -inline -index 3 -exact $nmentries $g]
    if {![llength $in]} { puts "    (none)" }
    foreach e $in { puts "    [format %-24s [lindex $e 0]] [lindex $e 1]" }
}
foreach e [lsearch -all -inline -index 3 -exact $nmentries ""] { puts "  (no group) [lindex $e 0] [lindex $e 1]" }
if {![llength $nmentries]} { puts "  (empty: every row of every block is met and every part of the brief is built)" }
# the brief's items that do not apply, with their reason (spec/brief.tcl)
source [file join $root spec brief.tcl]
foreach it $brief_items {
    set na [lsearch -inline -index 0 [lindex $it 3] na]
    if {$na ne ""} { puts "  not applicable: [lindex $it 0]: [lindex $it 2]: [lindex $na 1]" }
}
# the closing table: each block's steps, its tightest binding rows, its list
puts "\nSummary (each block's tests in order; margins from runs/<block>/verdicts.txt):"
puts [join [summary_table $root $ran_blocks $stepv] \n]
puts "tests took [expr {[clock seconds] - $t0}] s"
if {[llength $failures]} { puts "failed: [join $failures {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
