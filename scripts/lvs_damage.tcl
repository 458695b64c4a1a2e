# lvs_damage.tcl IN.spice CELL OUT.spice EXPECT damage...
# A damaged copy of a cell's netlist for the LVS step's own tests (the layout
# stays as drawn), its first line saying it is a deliberate test bug, and the
# verdict scripts/fault_verdict.tcl must find:
#   -ports I J             the I-th and J-th pins of the .subckt CELL line
#                          swapped (1-based): expect "ports" (both engines
#                          match pins by name; the port order must catch it)
#   -scale DEV P F EXP     DEV's parameter P (w: total width, l) times F on its
#                          line (DEV "first": the netlist's first MOS device):
#                          expect EXP (parameter: both engines must see it;
#                          parameter_klayout: inside Netgen's tolerance, past
#                          the KLayout deck's exact compare)
# Exit 2 naming what is missing (no such pin, device or parameter): a damage
# that did not land is no test.
lassign $argv in cell out expfile
set args [lrange $argv 4 end]
proc fail {msg} { puts stderr "lvs_damage: $msg"; exit 2 }
if {$expfile eq "" || ![llength $args]} { fail "usage: lvs_damage.tcl IN.spice CELL OUT.spice EXPECT (-ports I J | -scale DEV P F EXP)" }
if {![file isfile $in]} { fail "no netlist $in" }
set f [open $in]; set text [read $f]; close $f
set lines [split $text \n]
switch -- [lindex $args 0] {
    -ports {
        lassign [lrange $args 1 end] i j
        set k [lsearch -regexp $lines "^\\.subckt\\s+${cell}(\\s|\$)"]
        if {$k < 0} { fail "no .subckt $cell in $in" }
        set w [regexp -all -inline {\S+} [lindex $lines $k]]
        set pins [lrange $w 2 end]
        if {![string is integer -strict $i] || ![string is integer -strict $j] || $i == $j ||
            $i < 1 || $j < 1 || $i > [llength $pins] || $j > [llength $pins]} { fail "pins $i and $j: the cell has [llength $pins] ($pins)" }
        set a [lindex $pins [expr {$i - 1}]]; set b [lindex $pins [expr {$j - 1}]]
        lset pins [expr {$i - 1}] $b; lset pins [expr {$j - 1}] $a
        lset lines $k ".subckt $cell [join $pins]"
        set what "pins $a and $b swapped in the .subckt line"
        set expect ports
    }
    -scale {
        lassign [lrange $args 1 end] dev p fac expect
        if {$expect ni {parameter parameter_klayout} || ![string is double -strict $fac]} { fail "-scale DEV P F parameter|parameter_klayout" }
        set k -1
        for {set n 0} {$n < [llength $lines]} {incr n} {
            set l [lindex $lines $n]
            if {$dev eq "first" ? [regexp -nocase {^x\S+\s.*\ssg13_\w+mos\s} $l] : [lindex $l 0] eq $dev} { set k $n; break }
        }
        if {$k < 0} { fail "no device $dev in $in" }
        set l [lindex $lines $k]
        if {![regexp "\\s$p=(\[0-9.eE+-\]+)u\\M" $l -> v]} { fail "no $p=<n>u on [lindex $l 0]'s line" }
        set nv [format %.6g [expr {$v * $fac}]]
        regsub "(\\s$p=)\[0-9.eE+-\]+u\\M" $l "\\1${nv}u" l
        lset lines $k $l
        set what "[lindex $l 0] $p ${v}u -> ${nv}u (x$fac)"
    }
    default { fail "unknown damage [lindex $args 0]" }
}
# the copy says what it is on its first line (a comment to both LVS engines)
set f [open $out w]
puts $f "* Deliberate test bug (the LVS step's own test, a copy in a run folder): $what"
puts -nonewline $f [join $lines \n]
close $f
set f [open $expfile w]; puts $f $expect; close $f
puts "lvs_damage: $what: $out (expect $expect)"
