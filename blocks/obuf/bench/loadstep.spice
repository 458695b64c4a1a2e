* loadstep: unity-gain buffer at mid-supply (input VDD/2), 2 kOhm || 20 pF, and a
* bench current source that sinks 1 mA from OUT: on at 1 us, off at 5 us,
* 10 ns edges. Droop: worst deviation from the level before each edge; settling:
* from the start of each edge until |vout - final| stays below 1 mV; regulation:
* DC shift of OUT between 0 and 1 mA (operating points: the shift is ~10 uV,
* below what a transient resolves). Each half is 4 us long (the loop settles
* in < 0.5 us where it is stable); a settling time over 2.5 us, or a last 1.5 us
* of a half not all inside the band, means the finals are not final, and the
* bench fails itself.
* Also load_droop_lin_mv: the on-edge droop of a 10 uA step, x100 (the class-AB
* output is far from linear at 1 mA; loadstep_ss is held against this one).
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 {vdd/2}
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
IL out 0 dc 0 pwl(0 0 1u 0 1.01u 1m 5u 1m 5.01u 0)
.control
set num_threads=1
* regulation: OUT from IL = 0 to 1 mA (tight reltol: the shift is uV); the
* first 10 uA, x100, is the small-signal regulation that loadstep_ss is held to
option reltol=1e-9
dc il 0 1m 10u
let load_reg_mv = 1e3*abs(v(out)[100] - v(out)[0])
let load_reg_lin_mv = 1e5*abs(v(out)[1] - v(out)[0])
* reltol 1e-5: the 1 mV settling band sits on a 1.65 V node (the default
* reltol allows 1.6 mV; it moved the settling time by 0.5 us)
option reltol=1e-5
* time step: the load edges are 10 ns and the loop answers within 1/(2 pi
* GBW) ~ 15 ns (80 ns a period at 12 MHz), so 2 ns: a fifth of an edge, 1/40 of
* the loop's period; obuf.tstep reruns it at 1 ns
tran 2n 9u 0 2n
meas tran v0 avg v(out) from=0.5u to=1u
meas tran v1 avg v(out) from=4.5u to=5u
meas tran v2 avg v(out) from=8.5u to=9u
let e0 = abs(v(out) - v0)
let e1 = abs(v(out) - v1)
let e2 = abs(v(out) - v2)
meas tran d1 max e0 from=1u to=5u
meas tran d2 max e1 from=5u to=9u
* last fall through the 1 mV band of each half (the band is left at the edge)
meas tran t1 when e1=1m fall=last from=1u to=5u
meas tran t2 when e2=1m fall=last from=5u to=9u
let ts1 = t1 - 1u
let ts2 = t2 - 5u
let load_droop_mv = 1e3*max(d1, d2)
let load_settle_us = 1e6*max(ts1, ts2)
let load_droop_on_mv = 1e3*d1
let load_droop_off_mv = 1e3*d2
let load_settle_on_us = 1e6*ts1
let load_settle_off_us = 1e6*ts2
* not settled within the window: make a measurement fail so the run fails.
* Also when the last 1.5 us of a half are not all inside the band: an output
* that keeps ringing can have every sample outside 1 mV after some time, and
* "fall=last" then returns that early time (seen: 44 mV p-p at ~50 MHz with
* 1 mA sunk at ss_m40_3v6 read as settled in 1.5 us)
meas tran tail1 max e1 from=3.5u to=5u
meas tran tail2 max e2 from=7.5u to=9u
let load_tail_mv = 1e3*max(tail1, tail2)
if load_settle_us > 2.5
  meas tran unsettled when e1=-1
end
if load_tail_mv > 1
  meas tran ringing when e1=-1
end
* small-signal reference: 10 uA step, on edge only; reltol 1e-7 for a ~3 mV droop
alter @il[pwl] = [ 0 0 1u 0 1.01u 10u 3u 10u ]
option reltol=1e-7
tran 2n 3u 0 2n
meas tran w0 avg v(out) from=0.5u to=1u
let f0 = abs(v(out) - w0)
meas tran dl max f0 from=1u to=3u
let load_droop_lin_mv = 1e5*dl
echo "load_droop_mv $&tran1.load_droop_mv" > results.txt
echo "load_settle_us $&tran1.load_settle_us" >> results.txt
echo "load_reg_mv $&dc1.load_reg_mv" >> results.txt
echo "load_droop_on_mv $&tran1.load_droop_on_mv" >> results.txt
echo "load_droop_off_mv $&tran1.load_droop_off_mv" >> results.txt
echo "load_settle_on_us $&tran1.load_settle_on_us" >> results.txt
echo "load_settle_off_us $&tran1.load_settle_off_us" >> results.txt
echo "load_droop_lin_mv $&load_droop_lin_mv" >> results.txt
echo "load_reg_lin_mv $&dc1.load_reg_lin_mv" >> results.txt
echo "load_tail_mv $&tran1.load_tail_mv" >> results.txt
.include meta.ctl
.endc
.end
