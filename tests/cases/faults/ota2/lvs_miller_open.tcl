# Planted fault lvs_miller_open of ota2 (sourced by scripts/mag_fault.tcl in a copy
# of its layout): the TopMetal1 tab that joins the Miller cap's top plate (CC,
# cap_cmim) to its net cz is cut in a 1 um slot just left of the cap. Only the
# top cell's paint is erased; the cap cell itself is untouched. KLayout LVS
# must report a mismatch.
select cell CC
lassign [box values] x1 y1 x2 y2
box [expr {$x1 - 1.5}] $y1 [expr {$x1 - 0.5}] $y2
erase metal6
set fault_expect {mismatch}
