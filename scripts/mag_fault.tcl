# mag_fault.tcl: Magic batch script, run in a fault's layout folder holding
# copies of the cell's .mag files. Loads env(CELL), applies the planted fault
# env(FAULT_SRC) (a Magic Tcl script that changes the top cell and may set
# fault_expect), then writes CELL.gds and expect.txt. With env(FAULT_SAVE) "save"
# the changed .mag files are written too (the folder holds copies), for extraction.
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
