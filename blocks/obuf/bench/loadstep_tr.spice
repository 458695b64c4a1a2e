* loadstep_tr: second method for loadstep's droop and settling. Both are
* large-signal figures (the 1 mA step is 10x the output stage's quiescent
* current, whose gm grows along the step: loadstep_ss's linear estimates from
* Zout miss the droop by up to 33 % and the settling by up to 70 %), so this is
* a transient too, built differently from loadstep's:
*   - each edge simulated on its own from the operating point before it (on
*     edge: from IL = 0; off edge: from IL = 1 mA), 3 us after the edge, with
*     steps of at most 2 ns (loadstep: one 9 us run with both edges);
*   - the levels before and after each edge from DC operating points with the
*     load at 0 and at 1 mA (loadstep: the average of the half microsecond
*     before each edge and of the last half microsecond of each half);
*   - the waveform resampled on a uniform 0.5 ns grid; droop = the largest
*     deviation from the level before the edge (vecmax), settling = the crossing
*     into the 1 mV band after the last sample outside it, interpolated between
*     that sample and the next (loadstep: meas max, meas when ... fall=last).
* Trapezoidal like loadstep: gear at 10 ns steps damped the ~40 MHz ringing the
* loop shows with 1 mA sunk and read half loadstep's settling at tt.
* Same circuit and edges: unity-gain buffer at VDD/2, 2 kOhm || 20 pF, 1 mA
* sunk from OUT, 10 ns edges (here at 0.1 us). Droop and settling are counted
* from the start of the edge; each edge's figures are reported (on: the buffer
* starts sourcing 1 mA; off: it stops) and load_droop_mv, load_settle_us are
* the larger of the two edges'. An edge still outside the band in its last
* 0.5 us fails a measurement on purpose.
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
* reltol 1e-5 as loadstep: the 1 mV band sits on a 1.65 V node, and at the
* default the on edge's peak read 1.7 % low (sf_125_3v0) and moved 1.3 % with
* the step halved
option reltol=1e-5
* results and DC levels live in the const plot (each analysis makes its own)
let vfin = vector(2)
let ts = vector(2)
let dr = vector(2)
let np = vector(2)
alter @il[dc] = 1m
op
let const.vfin[1] = v(out)
alter @il[dc] = 0
op
let const.vfin[0] = v(out)
* p = 0: on edge, from the op at IL = 0 (the pwl's value at t = 0), settling
* to the level at 1 mA; p = 1: off edge, from the op at IL = 1 mA, to the level
* at 0. time step: 2 ns at most, as loadstep (a fifth of the 10 ns edge, 1/40
* of the loop's period); the 0.5 ns print step only sets the resampling grid
setplot const
let p = 0
dowhile const.p < 2
  setplot const
  if p = 1
    alter @il[pwl] = [ 0 1m 0.1u 1m 0.11u 0 ]
  end
  tran 0.5n 3.1u 0 2n
  let const.np[const.p] = length(time)
  linearize v(out)
  let after = time ge 0.1u
  let e0 = abs(v(out) - const.vfin[const.p])
  let e1 = abs(v(out) - const.vfin[1 - const.p])
  let const.dr[const.p] = vecmax(after*e0)
* last sample outside the band, then the crossing between it and the next
  let ix = vector(length(time))
  let k = vecmax(after*(e1 gt 1m)*ix)
  let ka = e1[k]
  let kb = e1[k+1]
  let const.ts[const.p] = time[k] + (time[k+1] - time[k])*(ka - 1m)/(ka - kb) - 0.1u
  let const.p = const.p + 1
end
setplot const
let load_droop_on_mv = dr[0]*1e3
let load_droop_off_mv = dr[1]*1e3
let load_droop_mv = max(dr[0], dr[1])*1e3
let load_settle_on_us = ts[0]*1e6
let load_settle_off_us = ts[1]*1e6
let load_settle_us = max(ts[0], ts[1])*1e6
let tran_points = np[0] + np[1]
echo "load_droop_mv $&load_droop_mv" > results.txt
echo "load_droop_on_mv $&load_droop_on_mv" >> results.txt
echo "load_droop_off_mv $&load_droop_off_mv" >> results.txt
echo "load_settle_us $&load_settle_us" >> results.txt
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
