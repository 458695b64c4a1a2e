# netcap.tcl VIEW.spice CELL OUT: the total capacitance Magic's C extraction
# puts on each bank net (the top cell's wiring: to the substrate and to every
# other net; the device cells' own capacitance is the same in both layouts and
# left out). Writes "cap_<net>_ff VALUE" lines (the bank's nets) to OUT.
lassign $argv in cell out
set f [open $in]; set t [read $f]; close $f
regsub -all {\n\+} $t { } t
set nets {nd pd IN1A IN1B IN2 IP1A IP1B IP2}
foreach n $nets { set c($n) 0.0 }
set intop 0
foreach l [split $t \n] {
    set w [regexp -all -inline {\S+} $l]
    if {[string tolower [lindex $w 0]] eq ".subckt"} { set intop [expr {[lindex $w 1] eq $cell}]; continue }
    if {!$intop || ![string match C* [lindex $w 0]]} continue
    lassign $w - a b v
    if {![regexp {^([0-9.eE+-]+)([fpa]?)$} $v -> num u]} continue
    set ff [expr {$num * ($u eq "p" ? 1000.0 : $u eq "a" ? 1e-3 : 1.0)}]
    foreach n [list $a $b] { if {[info exists c($n)]} { set c($n) [expr {$c($n) + $ff}] } }
}
set o [open $out w]
foreach n $nets { puts $o [format "cap_%s_ff %.2f" $n $c($n)] }
close $o
puts "netcap: [file tail $in]: [join [lmap n $nets {format %s=%.1f $n $c($n)}] {, }] fF"
