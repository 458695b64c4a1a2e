# Planted fault drc_spacing of obuf (sourced by scripts/mag_fault.tcl in a copy of
# its layout): a 2 um Metal3 piece 0.15 um above the INP channel track (a signal
# wire), below the 0.21 um minimum Metal3 spacing (M3.b). KLayout DRC must name it.
# The track is found from the INP pin label (0.3 um tall, centred on the 0.38 um track).
findlabel INP
lassign [box values] x1 y1 x2 y2
set top [expr {($y1 + $y2) / 2.0 + 0.19}]
box [expr {$x2 + 3.0}] [expr {$top + 0.15}] [expr {$x2 + 5.0}] [expr {$top + 0.35}]
paint metal3
set fault_expect {M3.b}
