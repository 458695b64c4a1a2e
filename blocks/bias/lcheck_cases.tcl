# lcheck_cases.tcl: the layout check (scripts/layout_check.tcl) on its limit
# cases. Each case (tests/cases/bias/lcheck/<case>.tcl) is a change applied to
# a copy of the layout by scripts/mag_fault.tcl; its first "# expect:" line is
# "pass" (no problem) or a text one problem line must hold.
#   tclsh lcheck_cases.tcl -cases DIR -layout DIR -out DIR -cell C -rings N
#                          -pattern FILE -magic "magic ... -rcfile RC" -scripts DIR
# Prints one line a case and "fault lcheck_limits: caught ..." when every case
# gave its verdict; exit 1 otherwise.
foreach {k v} $argv { set opt($k) $v }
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
    set f [open $dir/lcheck.txt]; set rep [read $f]; close $f
    regexp -line {^lcheck_problems (\d+)} $rep -> np
    set probs [lmap l [split $rep \n] { if {![string match "problem: *" $l]} continue; set l }]
    if {$want eq "pass"} {
        set ok [expr {$np == 0}]
        set got [expr {$np == 0 ? "no problem" : [lindex $probs 0]}]
    } else {
        set ok 0
        foreach p $probs { if {[string first $want $p] >= 0} { set ok 1; set got $p } }
        if {!$ok} { set got [expr {$np == 0 ? "no problem" : [lindex $probs 0]}] }
    }
    incr n
    puts "lcheck case $name: [expr {$ok ? "as expected" : "WRONG"}] (want: $want; got: $got)"
    if {!$ok} { incr bad }
}
if {$bad || $n == 0} { puts "fault lcheck_limits: NOT caught ($bad of $n cases wrong)"; exit 1 }
puts "fault lcheck_limits: caught ($n cases: each just inside passed, each just past was reported)"
