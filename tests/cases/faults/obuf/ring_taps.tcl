# Planted fault ring_taps of obuf (sourced by scripts/mag_fault.tcl in a copy of
# its layout): the tap contacts along the top side of the output NMOS block's
# P+ guard ring (block NO, round XMNO) removed, with the ring's diffusion and
# Metal1 filled back where they were: the ring stays closed and on VSS, but
# that side has no tap. Neither the kit's DRC (its latch-up rules reach 6 um
# from any tap) nor LVS sees it; the layout step's ring check must report
# too few taps on the top side of NO's ring.
# Found by the block's units (its dummies stand at both ends of the row): the
# contact strip in the band up to 2 um above their cells.
select cell NO_dum_0_0
lassign [box values] x1 y1 - y2
select cell NO_dum_0_3
lassign [box values] - - x2 y2b
set y2 [expr {max($y2, $y2b)}]
box [expr {$x1 - 1.0}] $y2 [expr {$x2 + 1.0}] [expr {$y2 + 2.0}]
select clear
select area hvpsubdiffcont
lassign [select bbox] a b c d
# the top strip is the topmost contact (0.16 um high; the sides' strips stop
# 0.31 um short of the ring's centre line)
box $a [expr {$d - 0.16}] $c $d
select clear
select area hvpsubdiffcont
lassign [select bbox] a b c d
if {$c - $a < 5.0 || abs($d - $b - 0.16) > 0.006} { error "ring_taps fault: found a contact [expr {$c - $a}] x [expr {$d - $b}] um on top of NO, expected the ring's top strip" }
box $a $b $c $d
erase hvpsubdiffcont
paint hvpsubdiff
paint metal1
set fault_expect {NO.ring1 (P+) too few taps: top side}
