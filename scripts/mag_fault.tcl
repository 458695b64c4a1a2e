# mag_fault.tcl: Magic batch script, run in a fault's layout folder holding
# copies of the cell's .mag files. Loads env(CELL), applies the planted fault
# env(FAULT_SRC) (a Magic Tcl script that changes the top cell and may set
# fault_expect), then writes CELL.gds and expect.txt. With env(FAULT_SAVE) "save"
# the changed .mag files are written too (the folder holds copies), for extraction.
# Procs the faults share.
# squeeze_track pin neighbour layer width space: a 2 um stretch of the drawn
# track that carries label <pin> (a wire <width> wide on <layer>, the label
# centred on it), 3 um past the label, is dragged towards the parallel track
# of <neighbour> until <space> um are left between them; it stays part of the
# wire. Returns nothing; the caller names the rule it breaks.
proc squeeze_track {pin neighbour layer width space} {
    findlabel $pin
    lassign [box values] x1 y1 x2 y2
    set yp [expr {($y1 + $y2) / 2.0}]
    findlabel $neighbour
    lassign [box values] - n1 - n2
    set yn [expr {($n1 + $n2) / 2.0}]
    set gap [expr {abs($yn - $yp) - $width}]
    set dir [expr {$yn > $yp ? "up" : "down"}]
    set hw [expr {$width / 2.0}]
    box [expr {$x2 + 3.0}] [expr {$yp - $hw}] [expr {$x2 + 5.0}] [expr {$yp + $hw}]
    select clear
    select area $layer
    stretch $dir [format %.3f [expr {$gap - $space}]]
}
set cell $env(CELL)
set fault_expect ""
random seed 12345
load $cell
select top cell
if {[catch {source $env(FAULT_SRC)} err]} {
    puts stderr "mag_fault: $env(FAULT_SRC) failed: $err"
    exit 1
}
gds write $cell.gds
if {[info exists env(FAULT_SAVE)] && $env(FAULT_SAVE) eq "save"} { writeall force }
set f [open expect.txt w]; puts $f $fault_expect; close $f
quit -noprompt
