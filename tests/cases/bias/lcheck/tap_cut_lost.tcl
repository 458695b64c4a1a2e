# expect: too few taps: bottom side
# only: gdsring
# A tap whose contact tile is 0.160 x 0.155 um (what an edge snapped on its
# own once gave two taps of bias_ring1): Magic holds it as a contact tile, its
# GDS writer leaves it without a cut (no 0.16 um square fits). The layout check
# counts the .mag's tiles and passes (only the GDS reader is asked); the rings
# read from the GDS stream have lost the tap: ~2 um of the side without one.
source [file join [file dirname [info script]] common.inc]
lassign [ring_bottom] xc yo yi
lassign [tap_near $xc $yo $yi] xt yt
tap_erase $xt $yt
box [expr {$xt - 0.08}] [expr {$yt - 0.08}] [expr {$xt + 0.08}] [expr {$yt + 0.075}]
paint hvpsubdiffcont
