# tests/run.tcl: the project's tests, in order. Each test is a command run from
# the repository root with its log in runs/tests/<name>.log; it passes on exit 0
# (and, where given, when its output holds an expected text).
# Prints the spec table and the not-yet-met list, then "N passed, N failed".
#
#   tclsh tests/run.tcl [name ...]      (no names: all tests)

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set logs [file join $root runs tests]
file mkdir $logs
set tclsh [info nameofexecutable]
set obuf "make -C blocks/obuf"

# name  command  [text the output must hold]
set tests [list \
    nokit         "$tclsh tests/nokit.tcl" "" \
    lint          "$obuf lint"  "" \
    gate_cases    "$tclsh tests/gate_cases.tcl" "" \
    checker_cases "$tclsh tests/check_cases.tcl" "" \
    limit_cases   "$tclsh tests/limit_cases.tcl" "" \
    sim           "$obuf sim"   "" \
    hand          "$obuf hand"  "predicted" \
    layout        "$obuf layout" "" \
    drc           "$obuf drc"   "" \
    lvs           "$obuf lvs"   "" \
    pex           "$obuf pex"   "" \
    postsim       "$obuf postsim" "" \
    check         "$obuf check" "check PASS" \
    xcheck        "$obuf xcheck" "xcheck PASS" \
    brief         "$tclsh tests/brief.tcl" "" \
    fault_drc_spacing     "$obuf fault_drc_spacing"     "caught" \
    fault_lvs_miller_open "$obuf fault_lvs_miller_open" "caught" \
    fault_spec_cc         "$obuf fault_spec_cc"         "caught" \
]
# tests that need no kit (the others fail with "nokit" when it is missing)
set kitfree {nokit lint gate_cases}

set only $argv
set passed 0
set failed 0
set failures {}
set t0 [clock seconds]
foreach {name cmd expect} $tests {
    if {[llength $only] && $name ni $only} continue
    set start [clock seconds]
    set log [file join $logs $name.log]
    if {![file isdirectory $kit] && $name ni $kitfree} {
        # no kit: every kit test fails and says why, never a silent pass
        puts "FAIL $name: nokit ($kit not found)"
        incr failed
        lappend failures $name
        continue
    }
    set rc [catch {exec sh -c "$cmd > $log 2>&1"}]
    set f [open $log]; set out [read $f]; close $f
    set ok [expr {$rc == 0 && ($expect eq "" || [string first $expect $out] >= 0)}]
    set secs [expr {[clock seconds] - $start}]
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
        if {[regexp {^(fault |drc_errors|lvs_match|devices_|netgen_match|runbench: .* ok,|nokit:|gate cases:|limit cases:|brief:|xcheck:|gds_bbox:)} $line]} {
            puts "    $line"
        }
    }
}

# the spec table, the cross-checks and the not-yet-met list, as the last run wrote them
foreach {report what} {runs/obuf/report.md "spec table" runs/obuf/xcheck.md "cross-check table"} {
    if {[file exists $report]} {
        set f [open $report]; puts "\n[read $f]"; close $f
    } else {
        puts "\nno $what: the step did not run"
    }
}
set f [open [file join $root spec not-yet-met.txt]]
puts "Committed not-yet-met list (spec/not-yet-met.txt):"
foreach line [split [read $f] \n] {
    if {[string trim $line] ne "" && [string index $line 0] ne "#"} { puts "  $line" }
}
close $f
puts "tests took [expr {[clock seconds] - $t0}] s"
if {[llength $failures]} { puts "failed: [join $failures {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
