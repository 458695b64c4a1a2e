#!/usr/bin/env tclsh
# fault_verdict.tcl NAME drc|lvs|width|lcheck|spec REPORT EXPECT
# Says whether the named check caught a planted fault: exit 0 "caught" only
# when the check ran to its end on the faulty copy and reported the planted
# miss; exit 1 "NOT caught" when it ran to its end and did not; exit 2 "ERROR"
# when it did not run to its end (no report, a report cut short, a crashed
# tool, a bench that gave no figure): a crash is an error of the fault test,
# never a catch.
#   drc:   REPORT (drc.txt, written by drc_report.tcl only from whole report
#          databases) lists a rule whose name starts with the expected one
#   lvs:   REPORT (lvs.txt) says the deck reached its verdict (lvs_compared 1)
#          and, when the report holds Netgen's lines, Netgen reached its verdict;
#          then by the expected word:
#          mismatch: the deck's mismatch (lvs_match 0) while both sides still
#            have devices, equal in number (the fault is caught by the
#            comparison, not by a lost device), and Netgen's mismatch too;
#          parameter: the same with a device parameter (W, L) mismatch;
#          parameter_klayout: the deck's parameter mismatch (lvs_pass 0) while
#            Netgen matches (a size inside the Netgen setup's tolerance, past
#            the deck's exact compare);
#          ports: both engines match (pins by name) and the port order does
#            not (lvs_ports 0, lvs_pass 0)
#   width: REPORT (metal_width.tcl's) fails (metal_width_pass 0) on a narrow or
#          few_cuts line holding the expected text
#   lcheck: REPORT (layout_check.tcl's, or gds_rings.tcl's: the rings and taps
#          read from the GDS stream) has problems, one line holding the expected text
#   spec:  REPORT (check.tcl -verdicts) gives the expected <cell>.<row> "miss"
#          with a number as its worst value (FAILED, CORNER or nothing: an error)
# EXPECT is a file holding the expected text (the fault script wrote it), or for
# spec the row itself. An expectation that is missing, empty or (lvs) not one
# of its words is an error of the fault test: with nothing planted to look for,
# a miss of any kind would say nothing about the fault.
lassign $argv name kind report expfile
proc slurp {fn} { set f [open $fn r]; set t [read $f]; close $f; return $t }
proc error_out {why} { puts "fault $::name: ERROR, not a catch ($why)"; exit 2 }
if {$kind ni {drc lvs width lcheck spec}} { puts stderr "fault_verdict: kind drc|lvs|width|lcheck|spec"; exit 2 }
if {$kind ne "spec" && ![file isfile $expfile]} { error_out "no expectation file '$expfile'" }
set exp [expr {$kind eq "spec" ? [string trim $expfile] : [string trim [slurp $expfile]]}]
if {$exp eq ""} { error_out "the expectation [expr {$kind eq {spec} ? {(the row)} : "in $expfile"}] is empty: there is no planted miss to look for" }
if {$kind eq "lvs" && $exp ni {mismatch parameter parameter_klayout ports}} { error_out "the lvs expectation '$exp' is none of mismatch, parameter, parameter_klayout, ports" }
if {![file exists $report]} { error_out "no report $report: the check did not run to its end" }
set rep [slurp $report]
set caught 0; set why ""
switch -- $kind {
    drc {
        if {![regexp -line {^drc_errors (\d+)$} $rep]} { error_out "$report holds no drc_errors count" }
        foreach {-> rule n} [regexp -all -inline -line {^rule (\S+) (\d+)} $rep] {
            if {[string match "$exp*" $rule] && $n > 0} { set caught 1; append why [expr {$why eq "" ? "" : ", "}] "$rule x$n" }
        }
        if {!$caught} { set why "no $exp in [lindex [split $rep \n] 0]" }
    }
    lvs {
        foreach k {lvs_match lvs_compared devices_layout devices_schematic} {
            if {![regexp -line "^$k (\\d+)" $rep -> v]} { error_out "$report holds no $k" }
            set $k $v
        }
        if {!$lvs_compared} { error_out "the LVS deck did not reach its verdict (a crash or a log cut short)" }
        set np 0
        regexp -line {^lvs_param_mismatch (\d+)} $rep -> np
        set ngm ""; set ports ""; set pass ""
        if {[regexp -line {^netgen_match (\d+)} $rep -> ngm]} {
            if {![regexp -line {^netgen_compared 1} $rep]} { error_out "Netgen did not reach its verdict" }
        }
        regexp -line {^lvs_ports ([01])} $rep -> ports
        regexp -line {^lvs_pass ([01])} $rep -> pass
        set counts [expr {$devices_layout > 0 && $devices_layout == $devices_schematic}]
        set why "lvs_match $lvs_match, devices $devices_layout/$devices_schematic, parameter mismatches $np[expr {$ngm ne {} ? ", netgen_match $ngm" : {}}][expr {$ports ne {} ? ", lvs_ports $ports" : {}}]"
        switch -- $exp {
            mismatch - parameter {
                # the second engine, Netgen, must see the fault too
                set caught [expr {$lvs_match == 0 && $counts && $ngm ne "1"}]
                if {$exp eq "parameter" && $np == 0} { set caught 0 }
            }
            parameter_klayout {
                if {$ngm eq ""} { error_out "$report holds no netgen_match" }
                set caught [expr {$np > 0 && $counts && $pass eq "0" && $ngm eq "1"}]
            }
            ports {
                if {$ports eq "" || $ngm eq ""} { error_out "$report holds no lvs_ports or netgen_match" }
                set caught [expr {$ports eq "0" && $pass eq "0" && $lvs_match == 1 && $ngm eq "1" && $counts}]
            }
        }
    }
    width {
        if {![regexp -line {^metal_width_pass ([01])} $rep -> pass]} { error_out "$report holds no metal_width_pass" }
        if {!$pass} {
            foreach l [split $rep \n] {
                set l [string trim $l]
                if {[regexp {^(narrow|few_cuts) } $l] && [string first $exp $l] >= 0} { set caught 1; set why $l; break }
            }
        }
        if {!$caught} { set why "no narrow or few_cuts line naming '$exp' in a failed report" }
    }
    lcheck {
        # the layout check (scripts/layout_check.tcl, or its rings on the GDS
        # stream, scripts/gds_rings.tcl) found problems, one naming the expected text
        if {![regexp -line {^(?:lcheck|ring)_problems (\d+)} $rep -> np]} { error_out "$report holds no lcheck_problems (ring_problems) count" }
        if {$np > 0} {
            foreach l [split $rep \n] {
                if {[string match "problem: *" $l] && [string first $exp $l] >= 0} { set caught 1; set why [string range $l 9 end]; break }
            }
        }
        if {!$caught} { set why "no problem line naming '$exp' among its $np problems" }
    }
    spec {
        set v none; set w ""
        foreach l [split $rep \n] { if {[lindex $l 0] eq $exp} { set v [lindex $l 1]; set w [lindex $l 2] } }
        if {$v eq "none"} { error_out "no verdict for $exp" }
        if {$v eq "miss" && ![string is double -strict $w]} { error_out "$exp misses on '$w', not on a figure: a bench failed" }
        set caught [expr {$v eq "miss"}]
        set why "$exp $v $w"
    }
    default { puts stderr "fault_verdict: kind drc|lvs|width|lcheck|spec"; exit 2 }
}
puts "fault $name: [expr {$caught ? {caught} : {NOT caught}}] ($why)"
exit [expr {!$caught}]
