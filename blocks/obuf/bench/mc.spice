* mc: input offset of the unity-gain buffer under local mismatch (kit *_mismatch
* sections), fixed seed, 50 draws; reports mean and sigma. Input and load at
* VDD/2. (50 draws: the sample sigma itself spreads 1/sqrt(2 x 49) = 10 %.)
.include corner_mm.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 {vdd/2}
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
.control
set num_threads=1
setseed 12
let n = 50
* the draws are kept in the const plot: every op makes (and destroy drops) its own
setplot const
let vos = vector(n)
let i = 0
* the deck as loaded drew its values before setseed ran: redraw every time
dowhile i < n
  mc_source
  op
  let const.vos[i] = (v(out) - v(inp))*1e3
  setplot const
  destroy all
  let i = i + 1
end
let vos_mean = mean(vos)
let vos_sigma = stddev(vos)
let vos_max = vecmax(abs(vos))
echo "vos_mean_mv $&vos_mean" > results.txt
echo "vos_sigma_mv $&vos_sigma" >> results.txt
echo "vos_absmax_mv $&vos_max" >> results.txt
echo "mc_runs $&n" >> results.txt
* mismatch really on (a kit with mm_ok = 0 gives identical draws): a sigma
* under 1 uV fails a measurement on purpose
if vos_sigma < 1e-3
  meas op mismatch_off when v(out)=-100
end
.include meta.ctl
.endc
.end
