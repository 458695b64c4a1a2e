* thdmc: THD of the unity-gain buffer under local mismatch (kit *_mismatch
* sections), fixed seed, 50 draws: 1 kHz, 2.5 Vpp about mid-supply,
* 2 kOhm || 20 pF, half a period to settle (a whole one moved thd_mc_db by
* 0.001 dB) then one whole period resampled uniformly (500 points, last
* dropped) and the harmonics k = 2..10 taken as single DFT bins (coherent, no
* window).
* A complementary-input buffer at unity gain crosses the hand-over between its
* pairs twice a period: the offset step between the pairs (dvos, from two ops
* per draw with the input 0.5 V inside either rail) sets the THD under mismatch.
* Reports the worst draw, mean + 3 sigma (in dB of the mean + 3 sigma of the
* harmonic amplitude ratio), the worse of the two (thd_mc_db), sigma of dvos,
* and the fitted harmonic ratio per volt of |dvos| (no intercept).
* Bounded: at most 2 us steps; every draw's stored point count is kept and
* tran_points_max reported. Trapezoidal: gear stopped with a too-small step at
* x1.nbn in 4 of the 50 draws (Newton, not truncation error: the same time
* point at every vntol); where both ran, the ratios agree within 0.5 %.
.include corner_mm.inc
.include dut.inc
.include meta.inc
.param fin=1k ain=1.25
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 dc {vdd/2} sin({vdd/2} {ain} {fin})
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
.option reltol=1e-5 vntol=1e-7 method=trap
.control
set num_threads=1
setseed 21
let n = 50
let vsup = @vdd[dc]
* results and scratch live in the const plot: each analysis makes its own
* plot, and a vector made there is gone once the next analysis runs
setplot const
let ratio = vector(n)
let dvos = vector(n)
let vlo = vector(n)
let npts = vector(n)
let i = 0
* the deck as loaded drew its values before setseed ran: redraw every time
dowhile i < n
  mc_source
  alter @vin[dc] = 0.5
  op
  let const.vlo[i] = v(out) - v(inp)
  alter @vin[dc] = const.vsup - 0.5
  op
  let const.dvos[i] = v(out) - v(inp) - const.vlo[i]
  alter @vin[dc] = const.vsup/2
  * time step: 1/50 of the 10th harmonic's period (100 us)
  tran 2u 1.5m 0.5m 2u
  let const.npts[i] = length(time)
  linearize v(out)
  let np = length(v(out)) - 1
  let x = v(out)[0,np-1]
  let tt = time[0,np-1]
  let x = x - mean(x)
  let c1 = mean(x*cos(2*pi*1e3*tt))
  let s1 = mean(x*sin(2*pi*1e3*tt))
  let h1 = 2*sqrt(c1*c1 + s1*s1)
  let hs = 0
  let k = 2
  while k < 11
    let ck = mean(x*cos(2*pi*k*1e3*tt))
    let sk = mean(x*sin(2*pi*k*1e3*tt))
    let hs = hs + 4*(ck*ck + sk*sk)
    let k = k + 1
  end
  let const.ratio[i] = sqrt(hs)/h1
  setplot const
  destroy all
  let i = i + 1
end
let thd_worst = 20*log10(maximum(ratio))
let thd_m3s = 20*log10(mean(ratio) + 3*stddev(ratio))
let thd_mc_db = max(thd_worst, thd_m3s)
let thd_mean_db = 20*log10(mean(ratio))
let dvos_sigma_mv = stddev(dvos)*1e3
* least squares of ratio = k |dvos| (no intercept)
let ad = abs(dvos)
let thd_per_v = mean(ratio*ad)/mean(ad*ad)
let npmax = maximum(npts)
echo "thd_mc_db $&thd_mc_db" > results.txt
echo "thd_mc_worst_db $&thd_worst" >> results.txt
echo "thd_mc_m3s_db $&thd_m3s" >> results.txt
echo "thd_mc_mean_db $&thd_mean_db" >> results.txt
echo "dvos_sigma_mv $&dvos_sigma_mv" >> results.txt
echo "thd_per_v $&thd_per_v" >> results.txt
echo "mc_runs $&n" >> results.txt
echo "tran_points_max $&npmax" >> results.txt
* mismatch really on: a dvos sigma under 1 uV fails a measurement on purpose
if dvos_sigma_mv < 1e-3
  meas op mismatch_off when v(vdd)=-100
end
.include meta.ctl
.endc
.end
