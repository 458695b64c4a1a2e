* step: overshoot of a 10 mV input step, unity gain at VDD/2 into 2 kOhm ||
* 20 pF, with no load current and with the buffer sourcing and sinking 1 mA
* (IL). 10 mV is inside the input pairs' range (~2 n UT = 80 mV)
* and the output far from slewing (10 mV in 2 ns asks 5 V/us of the 20 pF,
* 0.1 mA). overshoot = (peak - final) / (final - initial), final the average
* over 0.85..1.0 us (the loop settles in a few 1/(2 pi GBW) = 30 ns).
* The levels are read from OUT - MID (meas keeps 7 digits: on OUT itself, at
* 1.5 to 1.8 V, that is 1 uV, 0.01 % of the step, 9 % of the least per-load
* overshoot, 0.11 %).
* The 10 mV step is not small-signal at every corner (the cold corners: the
* PMOS pair's side at 3.0 V, the pairs' hand-over at 3.6 V): its overshoot is
* up to 1.8x (ss_m40_3v0) or 0.7x (ff_m40_3v6) that of a 1 mV step, so its
* second method is a transient too (steptr.spice), not the linear response.
* tail_mv: the worse peak-to-peak of OUT over 0.7..1.0 us with the buffer
* sourcing and sinking 1 mA (second method for ring.ring_mv: another kick,
* another window; both far below 1 uV when stable, both the limit cycle when
* the buffer oscillates).
* Time step: at most a twentieth of the period at loop.f20_mhz (see ring.spice):
* 0.3 ns.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 dc {vdd/2} pulse({vdd/2} {vdd/2+10m} 50n 2n 2n 10u 20u)
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
IL out 0 dc 0
.control
set num_threads=1
option method=gear
foreach il 0 1m -1m
  alter @il[dc] = $il
  tran 0.3n 1u 0 0.3n
  let dv = v(out) - v(mid)
  meas tran v0 avg dv from=0 to=45n
  meas tran vpk max dv from=50n to=1u
  meas tran vfin avg dv from=0.85u to=1u
  let os = (vpk - vfin)/(vfin - v0)*100
  meas tran tl pp v(out) from=0.7u to=1u
end
alter @il[dc] = 0
let overshoot = max(tran1.os, max(tran2.os, tran3.os))
echo "overshoot_pct $&overshoot" > results.txt
echo "os0_pct $&tran1.os" >> results.txt
echo "oss_pct $&tran2.os" >> results.txt
echo "osk_pct $&tran3.os" >> results.txt
let tail_mv = 1e3*max(tran2.tl, tran3.tl)
echo "tail_mv $&tail_mv" >> results.txt
.include meta.ctl
.endc
.end
