# expect: open: a gap on the bottom side
# Closure just past: a slot one grid step (5 nm) wide through the whole width
# of the NMOS ring's bottom diffusion.
source [file join [file dirname [info script]] common.inc]
lassign [ring_bottom] xc yo yi
box $xc [expr {$yo - 0.1}] [expr {$xc + 0.005}] [expr {$yi + 0.1}]
erase hvpsubdiffcont
erase hvpsubdiff
