# Planted fault ring_gap of bias (sourced by scripts/mag_fault.tcl in a copy of
# bias_ring1 and of bias_ring2): a 0.3 um slot cut through the diffusion of the NMOS bank's
# inner (P+) guard ring, on its bottom side below the diode finger NA1. Only
# the ring's diffusion and taps go; its Metal1 stays, so the ring's net and
# every device are unchanged: DRC and LVS do not see it. The layout check must
# report the ring open, with the gap's place.
# Found by the finger instance: the ring's bottom side lies between 1.0 and
# 1.36 um below the finger (the ring's clearance and width in layout/bias.tcl).
select cell NA1
lassign [box values] x1 y1 x2 y2
set xc [expr {($x1 + $x2) / 2.0}]
box [expr {$xc - 0.15}] [expr {$y1 - 1.6}] [expr {$xc + 0.15}] [expr {$y1 - 0.3}]
erase hvpsubdiffcont
erase hvpsubdiff
set fault_expect {open: a gap on the bottom side}
