# expect: pass
# The layout check's tap rule (no stretch of a side longer than 1.5 um without
# a tap), just inside: one tap of the NMOS ring's bottom side moved to 1.495 um
# from its right neighbour (they are ~0.99 um apart as drawn).
source [file join [file dirname [info script]] common.inc]
tap_gap 1.495
