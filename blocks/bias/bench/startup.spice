* startup: VDD ramps from 0 to {vdd} in 1 us (first transient) and in 1 ms
* (second, the same source altered); uic, so every node starts at 0 V (the
* beta multiplier's other stable state, no current, is where it starts). The
* outputs are held at VDD/2 as the supply rises (a user's diode follows the
* supply). Start-up time: from the end of the ramp until IN1A (the reference
* as delivered) stays within 1 % of its value at full supply (op); 0 when it is
* there already. A run not inside the band over the last part of its window
* (5 us, 30 us) fails a measurement on purpose: a reference that stayed off.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
EN1 n1x 0 vdd 0 0.5
VN1 n1x n1 0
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
let iop = i(vn1)
let vtop = v(vdd)
* 1) 1 us ramp, 10 us after it
* time step: the decay after the ramp that the figure measures has tau 44 ns
* (ff_m40) to 60 ns (ss_125): 4 ns, a tenth of the fastest (20 ns moved the
* figure 2.4 % at ff_125_3v0, 4 ns -> 2 ns 0.2 %); the slow ramp below: 2 us,
* 1/500 of 1 ms, tracked quasi-statically (0 at every corner)
tran 4n 11u 0 4n uic
let e = abs(i(vn1)/op1.iop - 1)
meas tran tf when e=0.01 fall=last
meas tran eend max e from=6u to=11u
let startup_fast_us = max(0, tf - 1u)*1e6
if eend > 0.01
  meas tran unsettled_fast when e=-1
end
* 2) 1 ms ramp, 50 us after it
setplot op1
alter @vdd[pwl] = [ 0 0 1m $&vtop ]
tran 5u 1.05m 0 2u uic
let e = abs(i(vn1)/op1.iop - 1)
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
