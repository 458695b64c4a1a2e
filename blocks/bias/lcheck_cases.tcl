# lcheck_cases.tcl: the layout check (scripts/layout_check.tcl) on its limit
# cases, and its second method for the rings and taps (scripts/gds_rings.tcl,
# on the GDS stream the change wrote) on the same cases. Each case
# (tests/cases/bias/lcheck/<case>.tcl) is a change applied to a copy of the
# layout by scripts/mag_fault.tcl; its first "# expect:" line is "pass" (no
# problem) or a text one problem line must hold; a case about the rings or the
# taps (every one but a pattern case) holds the GDS check to it too. A case
# with "# only: gdsring" asks the GDS check alone (a fault in the stream that
# the .mag files do not hold: the layout check's verdict is shown, not judged).
#   tclsh lcheck_cases.tcl -cases DIR -layout DIR -out DIR -cell C -rings N
#                          -pattern FILE -magic "magic ... -rcfile RC" -scripts DIR
#                          [-tclsh TCLSH]
# Prints one line a case and check and "fault lcheck_limits: caught ..." when
# every case gave its verdict; exit 1 otherwise.
set opt(-tclsh) [info nameofexecutable]
foreach {k v} $argv { set opt($k) $v }
# a report's verdict on a case: {ok got}
proc judge {file count want} {
    set f [open $file]; set rep [read $f]; close $f
    if {![regexp -line "^$count (\\d+)" $rep -> np]} { return [list 0 "no $count in $file"] }
    set probs [lmap l [split $rep \n] { if {![string match "problem: *" $l]} continue; set l }]
    if {$want eq "pass"} { return [list [expr {$np == 0}] [expr {$np == 0 ? "no problem" : [lindex $probs 0]}]] }
    foreach p $probs { if {[string first $want $p] >= 0} { return [list 1 $p] } }
    return [list 0 [expr {$np == 0 ? "no problem" : [lindex $probs 0]}]]
}
set bad 0; set n 0; set lines {}
foreach case [lsort [glob -directory $opt(-cases) *.tcl]] {
    set name [file rootname [file tail $case]]
    set f [open $case]; set text [read $f]; close $f
    if {![regexp -line {^# expect: (.*)$} $text -> want]} { puts "lcheck case $name: no '# expect:' line"; incr bad; continue }
    set want [string trim $want]
    set dir [file join $opt(-out) $name]
    file delete -force $dir
    file mkdir $dir
    foreach m [glob -directory $opt(-layout) *.mag] { file copy $m $dir }
    set env(CELL) $opt(-cell); set env(FAULT_SRC) $case; set env(FAULT_SAVE) save
    if {[catch {exec sh -c "cd $dir && $opt(-magic) $opt(-scripts)/mag_fault.tcl > fault.log 2>&1"}]} {
        puts "lcheck case $name: the change failed (see $dir/fault.log)"; incr bad; continue
    }
    set env(RINGS) $opt(-rings); set env(PATTERN) $opt(-pattern)
    catch {exec sh -c "cd $dir && $opt(-magic) $opt(-scripts)/layout_check.tcl > lcheck.log 2>&1"}
    if {![file exists $dir/lcheck.txt]} { puts "lcheck case $name: no report (see $dir/lcheck.log)"; incr bad; continue }
    lassign [judge $dir/lcheck.txt lcheck_problems $want] ok got
    if {[regexp -line {^# only: gdsring\s*$} $text]} {
        puts "lcheck case $name: not asked (the .mag files do not hold this fault; got: $got)"
    } else {
        incr n
        puts "lcheck case $name: [expr {$ok ? "as expected" : "WRONG"}] (want: $want; got: $got)"
        if {!$ok} { incr bad }
    }
    # the rings and taps on the GDS stream (a pattern case is the layout check's alone)
    if {[string match "*pattern*" $want]} continue
    catch {exec $opt(-tclsh) [file join $opt(-scripts) gds_rings.tcl] -gds $dir/$opt(-cell).gds -cell $opt(-cell) \
               -pattern $opt(-pattern) -rings $opt(-rings) -out $dir/gdsring.txt > $dir/gdsring.log 2>@1}
    if {![file exists $dir/gdsring.txt]} { puts "gdsring case $name: no report (see $dir/gdsring.log)"; incr bad; continue }
    lassign [judge $dir/gdsring.txt ring_problems $want] ok got
    incr n
    puts "gdsring case $name: [expr {$ok ? "as expected" : "WRONG"}] (want: $want; got: $got)"
    if {!$ok} { incr bad }
}
if {$bad || $n == 0} { puts "fault lcheck_limits: NOT caught ($bad of $n verdicts wrong)"; exit 1 }
puts "fault lcheck_limits: caught ($n verdicts of the two checks: each just inside passed, each just past was reported)"
