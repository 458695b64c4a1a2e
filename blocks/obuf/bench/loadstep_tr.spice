* loadstep_tr: second method for loadstep.load_settle_us. The settling after a
* 1 mA load step is a large-signal figure (the step is 10x the output stage's
* quiescent current; loadstep_ss's linear estimate misses it by up to ~70 %),
* so this is a transient too, built differently from loadstep's:
*   - each edge simulated on its own from the operating point before it (on
*     edge: from IL = 0; off edge: from IL = 1 mA), 3 us after the edge, with
*     steps of at most 2 ns (loadstep: one 9 us run with both edges);
*   - the final levels from DC operating points with the load at 1 mA and at 0
*     (loadstep: the average of the last half microsecond of each half);
*   - the waveform resampled on a uniform 2 ns grid and the last sample
*     outside the 1 mV band found by a vector scan (loadstep: meas when ...
*     fall=last).
* Trapezoidal like loadstep: gear at 10 ns steps damped the ~40 MHz ringing the
* loop shows with 1 mA sunk and read half loadstep's settling at tt.
* Same circuit and edges: unity-gain buffer at VDD/2, 2 kOhm || 20 pF, 1 mA
* sunk from OUT, 10 ns edges (here at 0.1 us). Settling is counted from the
* start of the edge; load_settle_us = the later of the two edges. An edge still
* outside the band in its last 0.5 us fails a measurement on purpose.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 {vdd/2}
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
IL out 0 dc 0 pwl(0 0 0.1u 0 0.11u 1m)
.control
set num_threads=1
* results and final levels live in the const plot (each analysis makes its own)
let vfin = vector(2)
let ts = vector(2)
let np = vector(2)
alter @il[dc] = 1m
op
let const.vfin[1] = v(out)
alter @il[dc] = 0
op
let const.vfin[0] = v(out)
* on edge: from the op at IL = 0 (the pwl's value at t = 0)
tran 2n 3.1u 0 2n
let const.np[0] = length(time)
linearize v(out)
let out1 = (time ge 0.1u)*(abs(v(out) - const.vfin[1]) gt 1m)
let const.ts[0] = vecmax(out1*time) - 0.1u
* off edge: from the op at IL = 1 mA
setplot const
alter @il[pwl] = [ 0 1m 0.1u 1m 0.11u 0 ]
tran 2n 3.1u 0 2n
let const.np[1] = length(time)
linearize v(out)
let out0 = (time ge 0.1u)*(abs(v(out) - const.vfin[0]) gt 1m)
let const.ts[1] = vecmax(out0*time) - 0.1u
setplot const
let load_settle_us = max(ts[0], ts[1])*1e6
let load_settle_on_us = ts[0]*1e6
let load_settle_off_us = ts[1]*1e6
let tran_points = np[0] + np[1]
echo "load_settle_us $&load_settle_us" > results.txt
echo "load_settle_on_us $&load_settle_on_us" >> results.txt
echo "load_settle_off_us $&load_settle_off_us" >> results.txt
echo "tran_points $&tran_points" >> results.txt
* still outside the band in the last 0.5 us of a window: not settled
if load_settle_us > 2.5
  meas op unsettled when v(out)=-100
end
alter @il[pwl] = [ 0 0 0.1u 0 0.11u 1m ]
.include meta.ctl
.endc
.end
