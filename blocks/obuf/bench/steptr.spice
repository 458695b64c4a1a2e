* steptr: second method for step.spice (overshoot of the 10 mV input step with
* no load current, sourcing and sinking 1 mA). The 10 mV step is not
* small-signal at the cold corners (step.spice), so this is a transient too,
* built differently from step's:
*   - three buffers in one circuit, one per load current, each with its own
*     2 kOhm || 20 pF and its own fixed IL, in one transient (step: one buffer,
*     IL altered in a loop, a transient each);
*   - trapezoidal integration (step: gear, which damps a ring numerically);
*   - the final levels from a DC operating point with the input at the step's
*     top (step: the average over 0.85..1.0 us); the initial level from the
*     transient's own first point;
*   - the peak by vecmax over the whole run (before the step OUT sits below
*     the final level, so the largest value is the peak after it; step: meas
*     max from 50 ns), 0.4 us long (every corner peaks within 0.2 us of the
*     step; step: 1 us).
* os = (peak - final) / (final - initial) x 100 per load; overshoot_pct the
* worst of the three, as step's.
* Same stimulus: 10 mV at 50 ns in 2 ns from VDD/2 (the DC value, VDD/2 +
* 10 mV, is the operating point the final level is read at; the transient
* starts from the pulse's first level).
* Time step: at most a twentieth of the period at loop.f20_mhz (ring.spice):
* 0.3 ns.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 dc {vdd/2+10m} pulse({vdd/2} {vdd/2+10m} 50n 2n 2n 10u 20u)
X0 vdd 0 inp o0 o0 obuf
R0 o0 mid 2k
C0 o0 0 20p
XS vdd 0 inp os os obuf
RS os mid 2k
CS os 0 20p
IS os 0 dc 1m
XK vdd 0 inp ok ok obuf
RK ok mid 2k
CK ok 0 20p
IK ok 0 dc -1m
.control
set num_threads=1
* the final levels: the operating point at the step's top
op
let f0 = v(o0) - v(mid)
let fs = v(os) - v(mid)
let fk = v(ok) - v(mid)
option method=trap
tran 0.3n 0.4u 0 0.3n
let d0 = v(o0) - v(mid)
let ds = v(os) - v(mid)
let dk = v(ok) - v(mid)
let os0 = (vecmax(d0) - op1.f0)/(op1.f0 - d0[0])*100
let oss = (vecmax(ds) - op1.fs)/(op1.fs - ds[0])*100
let osk = (vecmax(dk) - op1.fk)/(op1.fk - dk[0])*100
let overshoot = max(os0, max(oss, osk))
echo "overshoot_pct $&overshoot" > results.txt
echo "os0_pct $&os0" >> results.txt
echo "oss_pct $&oss" >> results.txt
echo "osk_pct $&osk" >> results.txt
.include meta.ctl
.endc
.end
