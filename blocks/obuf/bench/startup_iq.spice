* startup_iq: second method for startup. The primary's "started" (OUT within
* 10 mV of VDD/2 after the ramp) read from another observable of the same
* start-up: the current the buffer drives into its 2 kOhm load, through a sense
* source, within 10 mV / 2 kOhm = 5 uA of its value at the operating point at
* full supply; after the ramp the load return is fixed, so that band is the
* primary's. The same two ramps (0 -> {vdd} in 1 us, then in 1 ms, uic), the
* same buffer, input at VDD/2 and load return at 0.4 VDD. Built differently from
* startup's: the final level from the op (startup: VDD/2); the end of the ramp
* read off v(vdd) (startup: 1 us and 1 ms as written); the current resampled on
* a uniform grid (1 ns, 100 ns), the last sample outside the band found by a
* vector scan and the crossing interpolated between it and the next (startup:
* meas when ... fall=last). Start-up time: from the end of the ramp to that
* crossing (0 if it comes before). A bias that stays off in the transient (the
* op has it on) leaves the load current far from its op value: a run not inside
* the band over the last part of its window (5 us, 100 us), or never outside it,
* fails a measurement on purpose. A buffer whose op is dead too (no start-up
* leg, a dead output stage) is the primary's to catch: OUT sits at the load
* return, 0.1 VDD from VDD/2.
* Also startup_supply_us, not paired: the supply current within 2 % of its op
* value, the figure this bench was paired on before. It is not the output's
* start-up: the supply current also carries the displacement currents of CL,
* the Miller and the bias decoupling caps and the class-AB stage's own settling,
* which end later than the output's (0.19 against 0.165 us at tt) or step when
* the ramp stops (ff_125_3v6: OUT is in its band when the ramp ends, the supply
* current 10 % off), so no threshold on it maps onto the 10 mV band at every
* corner.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
EIN inp 0 vdd 0 0.5
EMID mid 0 vdd 0 0.4
X1 vdd 0 inp out out obuf
VSL out ld 0
RL ld mid 2k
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
let ilf = i(vsl)
let band = 10m/2k
* the end of a ramp: v(vdd) within 10 ppm of its top
let vend = 0.99999*vtop
let ts = vector(2)
let tsup = vector(2)
let tail = vector(2)
let tw = vector(2)
let ok = vector(2)
* 1) 1 us ramp, 10 us after it; 2) 1 ms ramp, 200 us after it.
* time step: 1/100 of the 1 us supply ramp (the bias loop and the output
* settle in ~0.3 us after it), 1/1000 of the 1 ms one, as startup; the print
* steps (1 ns, 0.1 us) set the resampling grid only
let p = 0
dowhile op1.p < 2
  setplot op1
  if p = 0
    tran 1n 11u 0 10n uic
  else
    alter @vdd[pwl] = [ 0 0 1m $&vtop ]
    tran 0.1u 1.2m 0 1u uic
  end
  meas tran tend when v(vdd)=op1.vend rise=1
* the window: the end of the ramp and of the run
  let op1.tw[0] = tend
  let op1.tw[1] = time[length(time) - 1]
  linearize i(vsl) i(vdd)
  let e = abs(i(vsl) - op1.ilf)
  let ix = vector(length(time))
  let k = vecmax((e gt op1.band)*ix)
* no sample outside the band (nothing moved from the op's value), or the last
* one at the end of the run: no start-up seen, the run fails
  let op1.ok[op1.p] = 0
  let tc = time[length(time) - 1]
  if k > 0
    if k < length(time) - 1
      let ka = e[k]
      let kb = e[k+1]
      let tc = time[k] + (time[k+1] - time[k])*(ka - op1.band)/(ka - kb)
      let op1.ok[op1.p] = 1
    end
  end
  let op1.ts[op1.p] = max(0, tc - op1.tw[0])*1e6
* the last 5 us (fast) or 100 us (slow) all inside the band
  let op1.tail[op1.p] = vecmax((time ge (op1.tw[1] + op1.tw[0])/2)*e)
* the supply current's own start-up (not paired)
  let es = abs(-i(vdd) - op1.iq)/op1.iq
  let ks = vecmax((es gt 0.02)*ix)
  let op1.tsup[op1.p] = max(0, time[ks] - op1.tw[0])*1e6
  let op1.p = op1.p + 1
end
setplot op1
let startup_fast_us = ts[0]
let startup_slow_us = ts[1]
let startup_us = max(ts[0], ts[1])
let startup_supply_us = max(tsup[0], tsup[1])
let iq_ua = iq*1e6
let il_ua = ilf*1e6
echo "startup_fast_us $&startup_fast_us" > results.txt
echo "startup_slow_us $&startup_slow_us" >> results.txt
echo "startup_us $&startup_us" >> results.txt
echo "startup_supply_us $&startup_supply_us" >> results.txt
echo "startup_iq_ua $&iq_ua" >> results.txt
echo "startup_il_ua $&il_ua" >> results.txt
if max(tail[0], tail[1]) > band
  meas op unsettled when v(out)=-100
end
if ok[0] + ok[1] < 2
  meas op nostart when v(out)=-100
end
alter @vdd[pwl] = [ 0 0 1u $&vtop ]
.include meta.ctl
.endc
.end
