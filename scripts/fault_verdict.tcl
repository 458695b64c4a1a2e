#!/usr/bin/env tclsh
# fault_verdict.tcl NAME drc|lvs|width|lcheck|spec REPORT EXPECT
# Says whether the named check caught a planted fault and exits 0 only then:
#   drc:   REPORT (drc.txt) lists a rule whose name starts with the expected one
#   lvs:   REPORT (lvs.txt) says lvs_match 0 while both sides still have devices
#          (counts equal: the fault is caught by the comparison, not by a lost
#          device); expected "parameter": a device parameter mismatch too
#   width: REPORT (metal_width.tcl's) fails (metal_width_pass 0) on a narrow or
#          few_cuts line holding the expected text
#   lcheck: REPORT (layout_check.tcl's) has problems, one line holding the expected text
#   spec:  REPORT (check.tcl -verdicts) gives the expected <cell>.<row> "miss"
# EXPECT is a file holding the expected text (the fault script wrote it), or for
# spec the row itself. Prints "fault NAME: caught (...)" or "fault NAME: NOT caught (...)".
lassign $argv name kind report expfile
proc slurp {fn} { set f [open $fn r]; set t [read $f]; close $f; return $t }
set exp [expr {$kind eq "spec" ? $expfile : [string trim [slurp $expfile]]}]
if {![file exists $report]} { puts "fault $name: NOT caught (no report $report)"; exit 1 }
set rep [slurp $report]
set caught 0; set why ""
switch -- $kind {
    drc {
        foreach {-> rule n} [regexp -all -inline -line {^rule (\S+) (\d+)} $rep] {
            if {[string match "$exp*" $rule] && $n > 0} { set caught 1; append why [expr {$why eq "" ? "" : ", "}] "$rule x$n" }
        }
        if {!$caught} { set why "no $exp in [lindex [split $rep \n] 0]" }
    }
    lvs {
        regexp -line {^lvs_match (\d)} $rep -> m
        regexp -line {^devices_layout (\d+)} $rep -> nl
        regexp -line {^devices_schematic (\d+)} $rep -> ns
        set np 0
        regexp -line {^lvs_param_mismatch (\d+)} $rep -> np
        set caught [expr {$m == 0 && $nl > 0 && $nl == $ns}]
        set why "lvs_match $m, devices $nl/$ns, parameter mismatches $np"
        if {$exp eq "parameter" && $np == 0} { set caught 0 }
    }
    width {
        set caught 0
        if {[regexp -line {^metal_width_pass 0} $rep]} {
            foreach l [split $rep \n] {
                set l [string trim $l]
                if {[regexp {^(narrow|few_cuts) } $l] && [string first $exp $l] >= 0} { set caught 1; set why $l; break }
            }
        }
        if {!$caught} { set why "no narrow or few_cuts line naming '$exp' in a failed report" }
    }
    lcheck {
        # the layout check (scripts/layout_check.tcl) found problems, one naming the expected text
        set caught 0
        if {[regexp -line {^lcheck_problems ([1-9]\d*)} $rep]} {
            foreach l [split $rep \n] {
                if {[string match "problem: *" $l] && [string first $exp $l] >= 0} { set caught 1; set why [string range $l 9 end]; break }
            }
        }
        if {!$caught} { set why "no problem line naming '$exp' in [lindex [regexp -inline -line {^lcheck_problems.*$} $rep] 0]" }
    }
    spec {
        set v none
        foreach l [split $rep \n] { if {[lindex $l 0] eq $exp} { set v [lindex $l 1] } }
        set caught [expr {$v eq "miss"}]
        set why "$exp $v"
    }
    default { puts stderr "fault_verdict: kind drc|lvs|width|lcheck|spec"; exit 2 }
}
puts "fault $name: [expr {$caught ? {caught} : {NOT caught}}] ($why)"
exit [expr {!$caught}]
