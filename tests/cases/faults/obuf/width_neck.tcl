# Planted fault width_neck of obuf (sourced by scripts/mag_fault.tcl in a copy of
# its layout): the OUT channel track (Metal3, 1.2 um, the load current's path
# from the output devices to the OUT pin) necked to 0.4 um over 2 um, 1.5 um
# left of its stack up to the OUT bar. Connectivity is kept (LVS still matches);
# scripts/metal_width.tcl must fail on OUT metal3 (needs 1.1 um for 2.2 mA).
# The track is found under the OUT pin's x: the only Metal3 there in the channel.
findlabel OUT
lassign [box values] x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
box [expr {$x - 2.05}] [expr {$y2 + 1.0}] [expr {$x - 1.95}] [expr {$y2 + 60.0}]
select clear
select area metal3
lassign [select bbox] a1 b1 a2 b2
select clear
box [expr {$x - 3.5}] [expr {$b1 + 0.4}] [expr {$x - 1.5}] [expr {$b2 + 0.01}]
erase metal3
set fault_expect {OUT metal3}
