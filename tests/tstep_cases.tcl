# tstep_cases.tcl: golden cases for scripts/tstep.tcl. Each folder in
# tests/cases/tstep/ (but block/, the toy block) holds a run (results at tt,
# with loop.f20_mhz), the halved rerun's results (-rerun: no ngspice), and the
# exit code the gate must give: a figure moved just inside and just past its
# cross-check tolerance, up and down; a halved run that gave no figure; the
# ringing bench's 1 ns step just inside and just past 1/(20 f20).
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases tstep]
set tclsh [info nameofexecutable]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set bad 0
foreach dir [lsort [glob -type d $cases/*]] {
    if {[file tail $dir] eq "block"} continue
    set f [open $dir/expect]; set want [string trim [read $f]]; close $f
    set rc [catch {exec $tclsh $root/scripts/tstep.tcl -block $cases/block -cell toy -run $dir/run \
                   -rerun $dir/rerun -f20 toy} out]
    set got [expr {$rc ? [lindex $::errorCode 2] : 0}]
    set ok [expr {$got eq $want}]
    puts "[expr {$ok ? {ok  } : {BAD }}] [file tail $dir]: tstep exit $got, expected $want"
    if {!$ok} { incr bad; puts $out }
}
puts "tstep cases: [expr {$bad ? "$bad bad" : {all as expected}}]"
exit [expr {$bad ? 1 : 0}]
