# Planted fault drc_spacing of obuf (sourced by scripts/mag_fault.tcl in a copy of
# its layout): a 2 um stretch of the INP channel track (a drawn signal wire,
# Metal3, 0.38 um wide) is dragged towards its neighbour, the INN track, until
# 0.15 um are left between them, below the 0.21 um minimum Metal3 spacing
# (M3.b). KLayout DRC must name M3.b.
squeeze_track INP INN metal3 0.38 0.15
set fault_expect {M3.b}
