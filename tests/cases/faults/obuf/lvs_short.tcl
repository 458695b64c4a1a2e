# Planted fault lvs_short of obuf (sourced by scripts/mag_fault.tcl in a copy of
# its layout): the output OUT shorted to vbpab, the gate of the class-AB control
# XMP11/XMP12. A Metal5 strip (free layer in the channel) runs from the OUT bar at
# the Miller caps to the right end of the vbpab channel track, where vbpab's spine
# from XMP11/XMP12 lands (via4 + via3 down to the track). KLayout LVS must report it.
findlabel vbpab
lassign [box values] a1 b1 a2 b2
set x $a2; set y [expr {($b1 + $b2) / 2.0}]
findlabel OUT
lassign [box values] o1 p1 o2 p2
box [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {($o1 + $o2) / 2.0 + 0.6}] [expr {$y + 0.6}]
paint metal5
box [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
paint metal4
box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
paint via3
paint via4
set fault_expect {mismatch}
