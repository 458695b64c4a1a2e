# expect: pass
# Closure just inside: a slot through the NMOS ring's bottom diffusion that
# leaves a bridge of one grid step (5 nm) at its inner edge: still a closed
# loop (its width is DRC's business, not this check's).
source [file join [file dirname [info script]] common.inc]
lassign [ring_bottom] xc yo yi
box [expr {$xc - 0.15}] [expr {$yo - 0.1}] [expr {$xc + 0.15}] [expr {$yi - 0.005}]
erase hvpsubdiffcont
erase hvpsubdiff
