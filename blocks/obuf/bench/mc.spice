* mc: input offset of the unity-gain buffer under local mismatch (kit *_mismatch
* sections), fixed seed, a fixed count of draws; reports mean and sigma.
.include corner_mm.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 {vdd/2}
X1 vdd 0 inp out out obuf
RL out mid 2k
.control
set num_threads=1
setseed 12
let n = 30
let vos = vector(n)
let i = 0
* the deck as loaded drew its values before setseed ran: redraw every time
dowhile i < n
  mc_source
  op
  let vos[i] = (v(out) - v(inp))*1e3
  destroy all
  let i = i + 1
end
let vos_mean = mean(vos)
let vos_sigma = stddev(vos)
echo "vos_mean_mv $&vos_mean" > results.txt
echo "vos_sigma_mv $&vos_sigma" >> results.txt
echo "mc_runs $&n" >> results.txt
.include meta.ctl
.endc
.end
