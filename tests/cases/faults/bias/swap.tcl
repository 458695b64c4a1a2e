# Planted fault swap of bias (sourced by scripts/mag_fault.tcl in a copy of
# bias_ring1): one IN1A finger (NB1) and one IN1B finger (NC1) of the NMOS
# bank trade drains: each finger's via2 moves from its own drain bus to the
# other's. Counts and sizes stay (LVS still matches); the common centroid of
# the 1:1 pair is broken (IN1A's fingers now at positions 4 and 9, IN1B's at 2
# and 7). The layout check must report the pattern, and the gradient bench
# on the extraction of this layout must miss grad_pex.
# Found by the cell's own names: the finger instances and the bus pin labels.
proc busy {net} { findlabel $net; lassign [box values] a b c d; return [expr {($b + $d) / 2.0}] }
foreach {inst from to} {NB1 IN1A IN1B NC1 IN1B IN1A} {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    # the drain column: Metal2 over the finger's left diffusion strip
    set x [expr {$x1 + 0.15}]
    set yf [busy $from]; set yt [busy $to]
    box [expr {$x - 0.1}] [expr {$yf - 0.1}] [expr {$x + 0.1}] [expr {$yf + 0.1}]
    erase via2
    box [expr {$x - 0.19}] [expr {$yt - 0.19}] [expr {$x + 0.19}] [expr {$yt + 0.19}]
    paint metal2
    paint metal3
    box [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
    paint via2
}
set fault_expect {pattern differs}
