* startup_iq: second method for startup, another observable of the same
* start-up: the supply current. The same two ramps (0 -> {vdd} in 1 us, then in
* 1 ms, uic), the same buffer, input at VDD/2 and load return at 0.4 VDD.
* Start-up time: from the end of the ramp until -i(VDD) stays within 2 % of
* its final value (the op at full supply; 0 if already there when the ramp
* ends). A bias that stays off never reaches the band; a run that is not inside
* the band over the last part of its window (5 us, 100 us) fails a measurement
* on purpose. (A dead output stage draws its own, smaller, op current and is
* the primary's to catch.)
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
EIN inp 0 vdd 0 0.5
EMID mid 0 vdd 0 0.4
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
.control
set num_threads=1
* The bias loop snaps on during the ramps (x1.nbn jumps ~0.6 V, in ns on the
* fast ramp, near VDD = 0.6..0.9 V on the slow one), where most nodes are cut
* off and float: gear, tight charge and current tolerances, and 10 GOhm from
* every node to ground (0.1 nS: under 1 % of the conductance of the highest-
* impedance node, the output gates) keep the step from collapsing. Seen: the
* defaults, trapezoidal, or gear without the shunt stopped with a too-small
* step at one corner or another (ff_m40_3v6, sf_m40_3v0, fs_125_3v6 c view).
option method=gear rshunt=1e10 chgtol=1e-14 abstol=1e-12 reltol=1e-4
op
let vtop = v(vdd)
let iq = -i(vdd)
* 1) 1 us ramp, 10 us after it
* time step: 1/100 of the 1 us supply ramp (the bias loop and the output
* settle in ~0.3 us after it); the slow ramp below: 1/1000 of 1 ms
tran 10n 11u 0 10n uic
let e = abs(-i(vdd) - op1.iq)/op1.iq
meas tran tf when e=0.02 fall=last
* the whole last 5 us, not one sample: a ringing output can sit outside the
* band at every sample after some time, and "fall=last" then returns that time
meas tran eend max e from=6u to=11u
let startup_fast_us = max(0, tf - 1u)*1e6
if eend > 0.02
  meas tran unsettled_fast when e=-1
end
* 2) 1 ms ramp, 200 us after it (1 us steps at most, as in startup)
setplot op1
alter @vdd[pwl] = [ 0 0 1m $&vtop ]
tran 5u 1.2m 0 1u uic
let e = abs(-i(vdd) - op1.iq)/op1.iq
meas tran ts when e=0.02 fall=last
meas tran eend max e from=1.1m to=1.2m
let startup_slow_us = max(0, ts - 1m)*1e6
if eend > 0.02
  meas tran unsettled_slow when e=-1
end
let startup_fast_us = tran1.startup_fast_us
let startup_us = max(startup_fast_us, startup_slow_us)
let iq_ua = op1.iq*1e6
echo "startup_fast_us $&startup_fast_us" > results.txt
echo "startup_slow_us $&startup_slow_us" >> results.txt
echo "startup_us $&startup_us" >> results.txt
echo "startup_iq_ua $&iq_ua" >> results.txt
.include meta.ctl
.endc
.end
