* mc200: mc's Monte Carlo with 200 draws (seed 17: mc's 50 and 150 more), for
* the cross-check with pelgrom (xcheck.tcl, mc_sigma200); the loop and the
* statistics are mc.ctl, the row's own code. A sample sigma of n draws spreads
* 1/sqrt(2 (n - 1)): 10 % at 50 (the row), 5.0 % at 200, so that the pair can
* hold a tolerance that catches a lost sqrt(2). Outputs at VDD/2 as in op.
.include corner_mm.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VN1 n1 0 {vdd/2}
VN2 n2 0 {vdd/2}
VN3 n3 0 {vdd/2}
VP1 p1 0 {vdd/2}
VP2 p2 0 {vdd/2}
VP3 p3 0 {vdd/2}
X1 vdd 0 n1 n2 n3 p1 p2 p3 bias
.control
set num_threads=1
setseed 17
let n = 200
* the loop and the statistics: mc.ctl (mc.spice's own)
.include mc.ctl
.include meta.ctl
.endc
.end
