# mutate.tcl: does each cross-check pair have the power to catch a factor of 2?
# For every pair of a block and every view and corner it is compared at, the
# primary figure is doubled and halved in a copy of the results (a figure in
# dB moves by +-6.02 dB: a factor 2 in amplitude), and xcheck.tcl must then
# report that pair as disagreeing at every one of those cells. A pair that
# still agrees somewhere could not tell a figure from twice or half of it.
#
#   tclsh mutate.tcl -pairs blocks/X/xcheck.tcl -run runs/X [-corners "..."] [-report FILE]
# Exit 0 when every mutation is caught everywhere, 1 otherwise, 2 on bad input.
set here [file dirname [file normalize [info script]]]
source [file join $here tables.tcl]
array set opt {-corners "" -report ""}
foreach {k v} $argv { set opt($k) $v }
foreach k {-pairs -run} { if {![info exists opt($k)]} { puts "mutate: missing $k"; exit 2 } }
if {$opt(-report) ne ""} { file delete $opt(-report) }
pairs_use $opt(-pairs)
set run [file normalize $opt(-run)]
set cell [file tail $run]
set want_corners [expr {$opt(-corners) eq "" ? [dict keys $corners] : $opt(-corners)}]
set tclsh [info nameofexecutable]
set work [file join $run mutate]
file delete -force $work
proc slurp {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }
proc spit {fn t} { file mkdir [file dirname $fn]; set f [open $fn w]; puts -nonewline $f $t; close $f }

# the value mutated: x f, or +-6.02 dB for a figure in dB
proc mutated {name x f} {
    if {![string is double -strict $x]} { return $x }
    if {[string match *_db $name]} { return [expr {$x + 20 * log10($f)}] }
    return [expr {$x * $f}]
}
# a copy of the run's results (the views of the pairs, the layout steps' files)
# with one source mutated
proc copy_mutated {dst source f} {
    global run xviews want_corners stepfile
    lassign [split $source .] step key
    set sf [step_file $step]
    foreach v $xviews {
        foreach c $want_corners {
            set src [file join $run sim $v $c results.txt]
            if {![file exists $src]} continue
            set lines {}
            foreach l [split [slurp $src] \n] {
                if {$sf eq "" && [lindex $l 0] eq $source} { set l [lreplace $l 1 1 [mutated $key [lindex $l 1] $f]] }
                lappend lines $l
            }
            spit [file join $dst sim $v $c results.txt] [join $lines \n]
        }
    }
    foreach {s rel} $stepfile {
        foreach src [glob -nocomplain [file join $run $rel] [file join $run * $rel]] {
            set to [file join $dst [string range $src [string length $run/] end]]
            set lines {}
            set me [expr {$sf ne "" && [file normalize $src] eq [file normalize [file join $run $sf]]}]
            foreach l [split [slurp $src] \n] {
                if {$me && [lindex $l 0] eq $key} { set l [lreplace $l 1 1 [mutated $key [lindex $l 1] $f]] }
                lappend lines $l
            }
            spit $to [join $lines \n]
        }
    }
}

# the primary's own value at a cell (view/corner, or layout): a 0 (a DRC count)
# cannot be doubled; such a pair's power is shown on its planted fault
proc original {source label} {
    global run
    lassign [split $source .] step key
    if {$label eq "layout"} {
        set d [read_kv [file join $run [step_file $step]]]
        return [expr {[dict exists $d $key] ? [lindex [dict get $d $key] 0] : ""}]
    }
    return [result_value [read_kv [file join $run sim $label results.txt]] $source]
}
set out [list "## $cell: each pair against its primary doubled and halved" "" \
    "| pair | primary | x2: cells caught | x0.5: cells caught | verdict |" "|---|---|---|---|---|"]
set bad {}
foreach p $pairs {
    lassign $p id prim
    set line "| $id | $prim |"
    set ok 1
    foreach f {2 0.5} {
        set dst [file join $work $id.x$f]
        copy_mutated $dst $prim $f
        set cf [file join $dst cells.txt]
        catch {exec $tclsh [file join $here xcheck.tcl] -pairs $opt(-pairs) -run $dst -corners $want_corners -cells $cf}
        set n 0; set caught 0; set missed {}; set zero 0
        if {[file exists $cf]} {
            foreach l [split [string trim [slurp $cf]] \n] {
                lassign $l pid label v
                if {$pid ne $id} continue
                incr n
                if {$v eq "disagree"} { incr caught } elseif {[original $prim $label] == 0} { incr n -1; incr zero } else { lappend missed $label }
            }
        }
        append line " $caught/$n[expr {[llength $missed] ? " (not: [join [lrange $missed 0 3] {, }][expr {[llength $missed] > 4 ? { ...} : {}}])" : {}}][expr {$zero ? " ($zero at 0: the planted fault)" : {}}] |"
        if {($n == 0 && !$zero) || [llength $missed]} {
            set ok 0
            lappend bad "$id x$f: [expr {$n ? "still agrees at [join $missed {, }]" : {no comparison made}}]"
        }
        file delete -force $dst
    }
    append line " [expr {$ok ? {caught} : {MISSED}}] |"
    lappend out $line
}
lappend out ""
foreach b $bad { lappend out "mutate FAIL: $b" }
if {![llength $bad]} { lappend out "mutate PASS: every pair catches its primary doubled and halved at every view and corner it compares" }
puts [join $out \n]
if {$opt(-report) ne ""} { spit $opt(-report) [join $out \n]\n }
exit [expr {[llength $bad] ? 1 : 0}]
