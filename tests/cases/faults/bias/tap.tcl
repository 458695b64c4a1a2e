# Planted fault tap of bias (sourced by scripts/mag_fault.tcl in a copy of
# bias_ring1): one tap (contact) of the PMOS bank's N+ guard ring removed on
# its top side, above the diode finger PA1; diffusion and Metal1 are filled
# back where it was. Its neighbours are ~1 um away, so a 2 um stretch of the
# side has no contact. The layout check must report too few taps there.
# Found by the finger instance: the nearest tap in the band 0.5..1.3 um above
# the finger cell (the ring is 1.0 um above the device).
select cell PA1
lassign [box values] x1 y1 x2 y2
set xc [expr {($x1 + $x2) / 2.0}]
# one tap: the first of three windows (each narrower than the 0.83 um between
# two taps' edges) that touches one, then the whole tap (select area clips to
# the box: a box 0.2 um round the piece holds that tap and no other)
foreach {l r} {-0.4 0 0 0.4 0.4 0.8} {
    box [expr {$xc + $l}] [expr {$y2 + 0.5}] [expr {$xc + $r}] [expr {$y2 + 1.3}]
    select clear
    select area hvnsubdiffcont
    lassign [select bbox] a b c d
    if {$c - $a > 0.004} break
}
box [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
select clear
select area hvnsubdiffcont
lassign [select bbox] a b c d
if {abs($c - $a - 0.16) > 0.006} { error "tap fault: found [expr {$c - $a}] um of contact, expected one 0.16 um tap" }
box $a $b $c $d
erase hvnsubdiffcont
paint hvnsubdiff
paint metal1
set fault_expect {too few taps: top side}
