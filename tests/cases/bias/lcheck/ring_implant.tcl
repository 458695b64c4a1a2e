# expect: open: a gap on the bottom side
# The ring's implant: a 0.3 um piece of the NMOS ring's bottom side drawn as
# N+ tie diffusion instead of P+ (the diffusion is continuous, its implant is
# not): the P+ ring is open there.
source [file join [file dirname [info script]] common.inc]
lassign [ring_bottom] xc yo yi
box [expr {$xc - 0.15}] $yo [expr {$xc + 0.15}] $yi
erase hvpsubdiffcont
erase hvpsubdiff
paint hvnsubdiff
