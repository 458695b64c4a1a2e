# Planted fault lvs_miller_open of obuf (sourced by scripts/mag_fault.tcl in a copy
# of its layout): the TopMetal1 tab that joins the Miller cap XCMA's top plate
# (cap_cmim p) to its net fp2 (the cascode XMP10's source: a stack up from the
# fp2 track) is cut in a 1 um slot just left of the cap. Only the top cell's
# paint is erased; the cap cell is untouched. KLayout LVS must report a
# mismatch; the C extraction of this layout is what the loop bench runs on to
# miss the phase-margin row.
select cell XCMA
lassign [box values] x1 y1 x2 y2
box [expr {$x1 - 1.5}] $y1 [expr {$x1 - 0.5}] $y2
erase metal6
set fault_expect {mismatch}
