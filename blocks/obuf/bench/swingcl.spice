* swingcl: output swing in closed loop, inverting gain -10 (100k/1M, INP at
* mid-supply so the input common mode stays at mid), 2 kOhm to mid-supply.
* The input sweeps mid +-0.3 V: the output is asked for +-3 V and clips at both
* rails, while INN leaves mid by only ~0.13 V at the ends (about the primary's
* 100 mV overdrive; a wider sweep pushes INN out of the input range and the
* clipped first stage reads a different low rail). Max and min of the output
* give the headroom to each rail.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VINP inp 0 {vdd/2}
VS vs 0 {vdd/2}
RI vs inn 100k
RF inn out 1meg
X1 vdd 0 inp inn out obuf
RL out mid 2k
.control
set num_threads=1
let vsup = @vdd[dc]
let vlo = vsup/2 - 0.3
let vhi = vsup/2 + 0.3
dc vs $&vlo $&vhi 2m
meas dc vmax max v(out)
meas dc vmin min v(out)
let hi_mv = (vsup - vmax)*1e3
let lo_mv = vmin*1e3
* swing_mv: the worse (larger) headroom
let swing_mv = hi_mv
if lo_mv > hi_mv
  let swing_mv = lo_mv
end
echo "swing_hi_mv $&hi_mv" > results.txt
echo "swing_lo_mv $&lo_mv" >> results.txt
echo "swing_mv $&swing_mv" >> results.txt
.include meta.ctl
.endc
.end
