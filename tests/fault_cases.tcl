# fault_cases.tcl: a planted fault is caught only when the check it names ran
# to its end and reported the planted miss; a crash is an error, never a catch.
#  1. scripts/fault_verdict.tcl on committed reports (tests/cases/faults/verdict/):
#     for each kind (drc, lvs, width, lcheck, spec) a caught case, a missed one
#     where it applies, a check that did not run to its end, and an empty
#     expectation (nothing planted to look for; lvs: a word it does not know):
#     exit 0, 1, 2, 2 (a case's file `says` holds the reason it must give);
#  2. the LVS deck crashed: scripts/lvs_report.tcl on a log that says only
#     "Segmentation fault" (tests/cases/lvs/crash), then fault_verdict: exit 2;
#  3. benches that fail: scripts/fault_spec.tcl on a netlist ngspice cannot read
#     (tests/cases/faults/broken.spice): exit 2, never "caught".
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set tclsh [info nameofexecutable]
set work [file join $root runs tests faults]
file delete -force $work
file mkdir $work
proc slurp {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }
proc run {args} {
    set rc [catch {exec {*}$args} out]
    return [list [expr {$rc ? [lindex $::errorCode 2] : 0}] $out]
}
set bad 0; set n 0
proc verdict {name got want out} {
    global bad n
    incr n
    if {$got ne $want} { puts "BAD  $name: exit $got, want $want\n    $out"; incr bad } else { puts "ok   $name: exit $got" }
}
# 1
foreach dir [lsort [glob -type d tests/cases/faults/verdict/*]] {
    set kind [string trim [slurp $dir/kind]]
    set want [string trim [slurp $dir/want]]
    set exp [string trim [slurp $dir/expect.txt]]
    set expfile [expr {$kind eq "spec" ? $exp : "$dir/expect.txt"}]
    lassign [run $tclsh scripts/fault_verdict.tcl [file tail $dir] $kind $dir/report.txt $expfile] rc out
    # a case may name the reason the verdict must give (file `says`)
    if {[file exists $dir/says] && [string first [string trim [slurp $dir/says]] $out] < 0} {
        set rc "$rc without '[string trim [slurp $dir/says]]'"
    }
    verdict [file tail $dir] $rc $want $out
}
# 2
set d [file join $work lvs_crash]
file mkdir $d
file copy tests/cases/lvs/crash/klayout.log.txt $d/toy.log
file copy tests/cases/lvs/crash/extracted.cir.txt $d/toy_extracted.cir
file copy tests/cases/lvs/crash/schematic.cdl $d/toy.cdl
run $tclsh scripts/lvs_report.tcl $d toy $d/toy.cdl $d/lvs.txt
set f [open $d/expect.txt w]; puts $f "mismatch"; close $f
lassign [run $tclsh scripts/fault_verdict.tcl lvs_crash lvs $d/lvs.txt $d/expect.txt] rc out
verdict "lvs_crash (lvs_report.tcl, then the verdict)" $rc 2 $out
# 3
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set ::env(PDK) ihp-sg13g2
lassign [run $tclsh scripts/fault_spec.tcl -block blocks/obuf -cell obuf -netlist tests/cases/faults/broken.spice \
             -row pm -benches loop -corners tt -out [file join $work spec_broken]] rc out
verdict "spec_broken (fault_spec.tcl, benches that fail)" $rc 2 [lindex [split $out \n] end]
puts "fault cases: $n run, $bad bad"
exit [expr {$bad ? 1 : 0}]
