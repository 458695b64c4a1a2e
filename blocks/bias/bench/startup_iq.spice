* startup_iq: second method for startup: another observable of the same
* start-up, the supply current. The same two ramps (0 -> {vdd} in 1 us, then
* in 1 ms, uic), outputs at VDD/2. Start-up time: from the end of the ramp
* until -i(VDD) stays within 2 % of its value at full supply (op); 0 when it is
* there already. A run not inside the band over the last part of its window
* fails a measurement on purpose.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
EN1 n1 0 vdd 0 0.5
EN2 n2 0 vdd 0 0.5
EN3 n3 0 vdd 0 0.5
EP1 p1 0 vdd 0 0.5
EP2 p2 0 vdd 0 0.5
EP3 p3 0 vdd 0 0.5
X1 vdd 0 n1 n2 n3 p1 p2 p3 bias
.control
set num_threads=1
option method=gear
op
let iq = -i(vdd)
let vtop = v(vdd)
* time step: 1/50 of the 1 us supply ramp (the beta multiplier starts within
* ~0.1 us after it); the slow ramp below: 2 us, 1/500 of 1 ms
tran 20n 11u uic
let e = abs(-i(vdd)/op1.iq - 1)
meas tran tf when e=0.02 fall=last
meas tran eend max e from=6u to=11u
let startup_fast_us = max(0, tf - 1u)*1e6
if eend > 0.02
  meas tran unsettled_fast when e=-1
end
setplot op1
alter @vdd[pwl] = [ 0 0 1m $&vtop ]
tran 5u 1.05m 0 2u uic
let e = abs(-i(vdd)/op1.iq - 1)
meas tran ts when e=0.02 fall=last
meas tran eend max e from=1.02m to=1.05m
let startup_slow_us = max(0, ts - 1m)*1e6
if eend > 0.02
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
