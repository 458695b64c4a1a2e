* thdqs: second method for thdmc.thd_mc_db: quasi-static THD on the same 50
* mismatch draws (kit *_mismatch sections, seed 21 as thdmc; the same netlist
* draws the same values, and dvos_sigma_mv, computed here as there, shows it).
* No transient: per draw a DC sweep of the unity-gain buffer (2 kOhm to
* mid-supply) over one period of the stimulus in phase, theta = 0 .. 2 pi in
* 128 equal steps, with the input at VDD/2 + 1.25 sin(theta) (a bench source
* that maps the sweep onto the sine); the harmonics k = 2..10 of v(out) are
* DFT bins over theta. Under mismatch the THD of this buffer is set by the
* input-referred offset as a function of the input level (the step between
* the pairs at the hand-over, not divided by any loop gain), which a DC
* sweep sees in full; what it misses is the part of the nominal distortion
* that the loop gain suppresses less at 1 kHz than at DC (thd at tt, nominal:
* ~ -97 dB, far below the mismatch figure). Seen at tt: the same thd_mc_db as
* thdmc within 0.01 dB.
.include corner_mm.inc
.include dut.inc
.include meta.inc
.param ain=1.25
* tight Newton tolerances: the harmonics are ~0.1 mV on 1.65 V, and at the
* default reltol each DC point's own convergence error showed as a -84 dB floor
.option reltol=1e-6 vntol=1e-8
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VTH th 0 dc 0
VIN in0 0 dc {vdd/2}
BIN inp in0 v = {ain}*sin(v(th))
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
.control
set num_threads=1
setseed 21
let n = 50
let vsup = @vdd[dc]
let nth = 128
let dth = 2*pi/nth
* stop half a step past the last point: the sweep then holds exactly nth points
let thend = dth*(nth - 0.5)
* results and scratch live in the const plot (each analysis makes its own plot)
setplot const
let ratio = vector(n)
let dvos = vector(n)
let vlo = vector(n)
let nsw = vector(n)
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
  dc vth 0 $&const.thend $&const.dth
  let const.nsw[i] = length(v(th))
  let th = v(th)[0,const.nth-1]
  let x = v(out)[0,const.nth-1]
  let x = x - mean(x)
  let c1 = mean(x*cos(th))
  let s1 = mean(x*sin(th))
  let h1 = 2*sqrt(c1*c1 + s1*s1)
  let hs = 0
  let k = 2
  while k < 11
    let ck = mean(x*cos(k*th))
    let sk = mean(x*sin(k*th))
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
let nswmin = minimum(nsw)
let nswmax = maximum(nsw)
echo "thd_mc_db $&thd_mc_db" > results.txt
echo "thd_mc_worst_db $&thd_worst" >> results.txt
echo "thd_mc_m3s_db $&thd_m3s" >> results.txt
echo "thd_mc_mean_db $&thd_mean_db" >> results.txt
echo "dvos_sigma_mv $&dvos_sigma_mv" >> results.txt
echo "mc_runs $&n" >> results.txt
echo "sweep_points $&nswmax" >> results.txt
* a sweep that is not exactly one period (nth points) fails a measurement on purpose
if nswmin < nth
  meas op short_sweep when v(vdd)=-100
end
if nswmax > nth
  meas op long_sweep when v(vdd)=-100
end
if dvos_sigma_mv < 1e-3
  meas op mismatch_off when v(vdd)=-100
end
.include meta.ctl
.endc
.end
