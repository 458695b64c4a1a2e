# expect: too few taps: bottom side
# The tap rule just past: the same tap moved to 1.505 um from its neighbour.
source [file join [file dirname [info script]] common.inc]
tap_gap 1.505
