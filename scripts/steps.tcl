# steps.tcl: run a step with its output in a log, showing its progress, and
# the closing table of a sign-off or a test run. Sourced by signoff.tcl and
# tests/run.tcl.
#
#   step_run CMD LOG PREFIX -> {exit-code output}
#       CMD runs under sh with its output in LOG; every 50th "[k/n] ..." line a
#       runner prints (and the last) is shown, so a long step shows progress.
#   signoff_steps DIR -> steps
#       a block's sign-off steps as its Makefile in DIR names them (SIGNOFF),
#       read by make itself; an error when make cannot give them.
#   signoff_problems ORDER NOT_SIGNOFF NOT_TESTS HAVE SIGNOFF -> problems
#       a block's sign-off steps (SIGNOFF in its Makefile) against the flow's
#       ORDER (tests/run.tcl) and the targets it HAS (make help): each a target
#       it has, each of the ORDER (NOT_TESTS aside), in the ORDER's order, and
#       every target of the ORDER it has in them but the NOT_SIGNOFF ones. An
#       empty or garbled SIGNOFF is a problem. tests/cases/signoff/ (gate_cases).
#   summary_table ROOT BLOCKS STEPS -> lines
#       STEPS: dict block -> {step verdict ...}. One row a block: each step's
#       verdict, the binding rows with the least margin (runs/<block>/verdicts.txt,
#       written by `make check`) and how many entries of spec/not-yet-met.txt
#       are the block's.

proc step_run {cmd log prefix} {
    set ch [open |[list sh -c "$cmd 2>&1"] r]
    set lf [open $log w]
    set out ""
    while {[gets $ch line] >= 0} {
        puts $lf $line
        append out $line \n
        if {[regexp {^\[(\d+)/(\d+)\]} $line -> k n] && ($k % 50 == 0 || $k == $n)} {
            puts "    $prefix $line"
            flush stdout
        }
    }
    close $lf
    set rc [catch {close $ch}]
    if {$rc} { set rc [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 1}] }
    return [list $rc $out]
}

proc signoff_steps {dir} {
    if {[catch {exec make -s --no-print-directory -C $dir --eval {signoff-steps: ; @echo $(SIGNOFF)} signoff-steps} out]} {
        return -code error [lindex [split [string trim $out] \n] 0]
    }
    return [string trim $out]
}

proc signoff_problems {order not_signoff not_tests have so} {
    if {[catch {llength $so} n]} { return [list "its sign-off steps (SIGNOFF) are not a list: $so"] }
    if {!$n} { return [list "its Makefile names no sign-off step (SIGNOFF)"] }
    set why {}
    set last -1
    set lastt ""
    foreach t $so {
        if {$t ni $have} { lappend why "SIGNOFF names '$t', which make help does not list"; continue }
        if {$t in $not_tests} continue
        set i [lsearch -exact $order $t]
        if {$i < 0} { lappend why "SIGNOFF names '$t', which is not a step of the flow's order ($order)"; continue }
        if {$i <= $last} { lappend why "SIGNOFF runs '$t' after '$lastt', out of the flow's order ($order)" }
        set last $i
        set lastt $t
    }
    foreach t $have {
        if {$t in $order && $t ni $not_signoff && $t ni $so} {
            lappend why "'$t' is a step of the flow but not of the sign-off (SIGNOFF): make signoff would not run it"
        }
    }
    return $why
}

# the binding rows of a block with the least margin, relative to their limit
# (rows whose limit is 0, the counts of DRC errors and problems, have none)
proc summary_margins {root block {n 3}} {
    set vf [file join $root runs $block verdicts.txt]
    if {![file exists $vf]} { return "no check this run" }
    set f [open $vf]; set lines [split [string trim [read $f]] \n]; close $f
    set ranked {}
    set missed {}
    foreach l $lines {
        lassign $l name verdict worst class margin unit limit at
        if {$class ne "binding"} continue
        if {$verdict ne "met"} { lappend missed "[lindex [split $name .] end] $verdict"; continue }
        # pass/fail counts (LVS match, DRC errors, layout problems) have no margin to rank
        if {$unit in {match errors problems}} continue
        if {![string is double -strict $margin] || ![string is double -strict $limit] || $limit == 0} continue
        lappend ranked [list [expr {$margin / abs($limit)}] [lindex [split $name .] end] $margin $unit $at]
    }
    set out {}
    foreach m $missed { lappend out "**$m**" }
    foreach r [lrange [lsort -real -index 0 $ranked] 0 [expr {$n - 1}]] {
        lassign $r rel id margin unit at
        lappend out "$id [format %.3g $margin] $unit ([format %.0f [expr {100 * $rel}]] %, $at)"
    }
    return [join $out {; }]
}

source [file join [file dirname [file normalize [info script]]] notmet.tcl]
proc summary_table {root blocks steps} {
    set entries [notmet_read [file join $root spec not-yet-met.txt]]
    set out [list "| block | steps | binding rows with the least margin | not yet met |" "|---|---|---|---|"]
    foreach b $blocks {
        set s {}
        set nf 0; set nfok 0; set fbad {}
        foreach {step v} [expr {[dict exists $steps $b] ? [dict get $steps $b] : {}}] {
            # the planted faults in one entry: how many were caught, and which not
            if {[string match fault_* $step]} { incr nf; if {$v eq "ok"} { incr nfok } else { lappend fbad $step }; continue }
            lappend s [expr {$v eq "ok" ? $step : "$step **$v**"}]
        }
        if {$nf} { lappend s "faults $nfok/$nf caught[expr {[llength $fbad] ? " (**not: [join $fbad {, }]**)" : {}}]" }
        set nm [llength [lsearch -all -index 0 -glob $entries $b.*]]
        lappend out "| $b | [join $s {, }] | [summary_margins $root $b] | $nm |"
    }
    # entries of blocks that are not built yet (the brief's parts still to come)
    set other [lsearch -all -inline -index 0 -regexp $entries "^(?!([join $blocks |])\\.)"]
    if {[llength $other]} {
        lappend out "| (not built) | | | [llength $other]: [join [lmap e $other {lindex $e 0}] {, }] |"
    }
    return $out
}
