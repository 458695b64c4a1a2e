# rename.tcl IN OLD NEW OUT: a copy of a netlist with subcircuit OLD named NEW
# (its .subckt and .ends lines). Why: both layouts (bias_ring1, bias_ring2)
# are of the one netlist, whose subcircuit is bias; the LVS deck and the
# extracted views name it by the cell, the benches call bias.
lassign $argv in old new out
set f [open $in]; set t [read $f]; close $f
set n 0
set lines {}
foreach l [split $t \n] {
    set w [regexp -all -inline {\S+} $l]
    if {[string tolower [lindex $w 0]] in {.subckt .ends} && [lindex $w 1] eq $old} {
        regsub {^(\S+\s+)\S+} $l "\\1$new" l
        incr n
    }
    lappend lines $l
}
if {$n == 0} { puts stderr "rename: no subcircuit $old in $in"; exit 1 }
set f [open $out w]; puts -nonewline $f [join $lines \n]; close $f
