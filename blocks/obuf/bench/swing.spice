* swing: output swing into 2 kOhm to mid-supply, open loop, input overdriven by
* +-100 mV about mid-supply. Reported as headroom to each rail (mV).
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VINN inn 0 {vdd/2}
VINP inp 0 {vdd/2+0.1}
X1 vdd 0 inp inn out obuf
RL out mid 2k
.control
set num_threads=1
let vsup = @vdd[dc]
op
let hi_mv = (vsup - v(out))*1e3
alter @vinp[dc] = vsup/2 - 0.1
op
let lo_mv = v(out)*1e3
let hi_mv = op1.hi_mv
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
