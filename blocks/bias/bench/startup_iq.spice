* startup_iq: second method for startup: another observable of the same
* start-up, the block's current at its VSS pin. The same two ramps (0 -> {vdd}
* in 1 us, then in 1 ms, uic), outputs at VDD/2, the same event: from the end
* of the ramp until the current stays within 1 % of its value at full supply
* (op), as startup's IN1A; 0 when it is there already. The VSS pin carries the
* core (MN1, MN2, MN3, the NMOS diode: 4.4 units) and the NMOS bank's outputs
* (4 units: IN1A's own chain, MP3 -> nd -> the NMOS fingers); the PMOS bank's
* outputs leave by their own pins. (The VDD pin carries the PMOS bank instead,
* behind its diode pd, whose larger gates settle later: IP1A reaches 1 % 1.4 to
* 1.7 times as late as IN1A, and the VDD current 1.13 to 1.24 times; the core
* leads IN1A, so this current reaches 1 % at 0.86..0.89 of IN1A's time: one
* decay, tau 44..60 ns in both, from a smaller error at the ramp's end.)
* A run not inside the band over the last part of its window fails a
* measurement on purpose.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
VSS vss 0 0
EN1 n1 0 vdd 0 0.5
EN2 n2 0 vdd 0 0.5
EN3 n3 0 vdd 0 0.5
EP1 p1 0 vdd 0 0.5
EP2 p2 0 vdd 0 0.5
EP3 p3 0 vdd 0 0.5
X1 vdd vss n1 n2 n3 p1 p2 p3 bias
.control
set num_threads=1
option method=gear
op
let iss = i(vss)
let vtop = v(vdd)
* time step: the decay after the fast ramp that the figure measures has tau
* 44 ns (ff_m40) to 60 ns (ss_125): 4 ns, a tenth of the fastest (20 ns moved
* the figure 2.4 % at ff_125_3v0, 4 ns -> 2 ns 0.2 %); the slow ramp below:
* 2 us, 1/500 of 1 ms, tracked quasi-statically (0 at every corner)
tran 4n 11u 0 4n uic
let e = abs(i(vss)/op1.iss - 1)
meas tran tf when e=0.01 fall=last
meas tran eend max e from=6u to=11u
let startup_fast_us = max(0, tf - 1u)*1e6
if eend > 0.01
  meas tran unsettled_fast when e=-1
end
setplot op1
alter @vdd[pwl] = [ 0 0 1m $&vtop ]
tran 5u 1.05m 0 2u uic
let e = abs(i(vss)/op1.iss - 1)
meas tran ts when e=0.01 fall=last
meas tran eend max e from=1.02m to=1.05m
let startup_slow_us = max(0, ts - 1m)*1e6
if eend > 0.01
  meas tran unsettled_slow when e=-1
end
let startup_fast_us = tran1.startup_fast_us
let startup_us = max(startup_fast_us, startup_slow_us)
echo "startup_fast_us $&startup_fast_us" > results.txt
echo "startup_slow_us $&startup_slow_us" >> results.txt
echo "startup_us $&startup_us" >> results.txt
.include meta.ctl
.endc
.end
