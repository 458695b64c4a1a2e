# fault_spec.tcl: planted netlist fault. Changes a copy of the netlist in a run
# folder (scales one parameter of one device, or removes a device), runs the
# named benches at the given corners (default tt) and asks the spec checker for
# the verdict on the named rows. Passes (exit 0) only when every named row
# misses with a figure past its limit at one of the corners run: the check ran
# to the end and reported that miss. A bench that failed or gave no figure is
# an error of the fault test, never a catch. With -side, the named result (one
# side of the first row, e.g. swing.swing_hi_mv) must itself be past the limit.
# -netlist runs a given netlist instead (a committed earlier design that must
# fail the rows).
#
#   tclsh fault_spec.tcl -block DIR -cell NAME (-device XCC -param w -scale 0.25
#         | -device XCC -remove 1 | -netlist FILE) -row "pm ..." -benches "op loop"
#         [-corners "tt"] [-side bench.result] -out DIR
set here [file dirname [file normalize [info script]]]
source [file join $here results.tcl]
array set opt {-corners tt -side "" -remove 0 -netlist "" -param "" -scale ""}
foreach {k v} $argv { set opt($k) $v }
set out [file normalize $opt(-out)]
file delete -force $out
file mkdir $out

set src [file join $opt(-block) netlist $opt(-cell).spice]
if {$opt(-netlist) ne ""} {
    set name "[file tail $opt(-netlist)]"
    file copy [file normalize $opt(-netlist)] $out/$opt(-cell).spice
} else {
    set name [expr {$opt(-remove) ? "$opt(-device) removed" : "$opt(-device).$opt(-param)x$opt(-scale)"}]
    set f [open $src]; set text [read $f]; close $f
    set lines {}
    set hit 0
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $opt(-device)} {
            if {$opt(-remove)} { set hit 1; continue }
            # <param>=<value><unit> on the device's line, scaled
            set re "(\\s$opt(-param)=)(\[0-9.eE+-\]+)(\[a-z\]*)"
            if {[regexp $re $line -> key num unit]} {
                set new [expr {$num * $opt(-scale)}]
                regsub $re $line "\\1$new\\3" line
                set hit 1
            }
        }
        lappend lines $line
    }
    if {!$hit} { puts "fault $name: ERROR: device or parameter not found in $src"; exit 2 }
    set f [open $out/$opt(-cell).spice w]; puts -nonewline $f [join $lines \n]; close $f
}

# the changed copy's record: what it was made from (the check follows it)
made_write $out/$opt(-cell).spice [expr {$opt(-netlist) ne "" ? [list [file normalize $opt(-netlist)]] : [list $src]}]

set tclsh [info nameofexecutable]
# the benches' exit code says nothing here: a failed run is an error below, not a catch
catch {exec $tclsh $here/runbench.tcl -block $opt(-block) -cell $opt(-cell) -view sch \
           -netlist $out/$opt(-cell).spice -corners $opt(-corners) -benches $opt(-benches) -out $out/sim >@ stdout}
catch {exec $tclsh $here/check.tcl -spec [file join $opt(-block) spec.tcl] -run $out \
           -notmet [file join $here .. spec not-yet-met.txt] -views sch -corners $opt(-corners) \
           -verdicts $out/verdicts.txt > $out/check.txt}
if {![file exists $out/verdicts.txt]} { puts "fault $name: ERROR: the spec check wrote no verdicts (see $out/check.txt)"; exit 2 }
set verdicts [read_kv $out/verdicts.txt]
source [file join $here tables.tcl]
set rows [dict get [spec_load [file join $opt(-block) spec.tcl]] rows]

set caught {}
set errors {}
set missed {}
foreach r $opt(-row) {
    set row [lsearch -inline -index 0 $rows $r]
    if {$row eq ""} { lappend errors "no row $r"; continue }
    lassign $row - - source cmp limit
    set v [expr {[dict exists $verdicts $opt(-cell).$r] ? [lindex [dict get $verdicts $opt(-cell).$r] 0] : "none"}]
    # the figures each corner gave: a number past the limit is the catch; a
    # failed or missing figure is an error of this test
    set key [expr {$opt(-side) ne "" && $r eq [lindex $opt(-row) 0] ? $opt(-side) : $source}]
    set past {}
    foreach c $opt(-corners) {
        set x [result_value [read_kv [file join $out sim sch $c results.txt]] $key]
        if {![string is double -strict $x]} { lappend errors "$key at $c is '$x' (the bench did not complete: see $out/sim/sch/$c)"; continue }
        if {$cmp eq "max" ? $x > $limit : $x < $limit} { lappend past "$c [format %.4g $x]" }
    }
    if {$v eq "miss" && [llength $past]} {
        lappend caught "$r miss: $key [join $past {, }] against $limit"
    } else {
        lappend missed "$r $v[expr {[llength $past] ? {} : ", $key within $limit"}]"
    }
}
if {[llength $errors]} {
    puts "fault $name: ERROR, not a catch: [join $errors {; }]"
    exit 2
}
if {![llength $missed]} {
    puts "fault $name: caught ([join $caught {; }])"
    exit 0
}
puts "fault $name: NOT caught ([join $missed {; }])"
exit 1
