* thd: unity-gain buffer, 1 kHz, 2.5 Vpp about mid-supply, 2 kOhm || 20 pF.
* Coherent: one settling period, then exactly two periods resampled on a uniform
* grid (4000 points, last point dropped) and the harmonics taken as single DFT
* bins (k = 2 .. 10 times the fundamental); no window is needed.
.include corner.inc
.include dut.inc
.include meta.inc
.param fin=1k ain=1.25
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 sin({vdd/2} {ain} {fin})
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
.option reltol=1e-5 vntol=1e-7 method=gear
.control
set num_threads=1
* time step: the 10th harmonic (10 kHz, 100 us) is the fastest thing the
* DFT reads: 0.5 us, 1/200 of it (the loop's own dynamics are the ring and
* gain-margin rows' business)
tran 0.5u 3m 1m 0.5u
linearize v(out)
let npts = length(v(out)) - 1
let x = v(out)[0,npts-1]
let tt = time[0,npts-1]
let f0 = 1e3
let x = x - mean(x)
let h = vector(11)
let k = 1
while k < 11
  let c = mean(x*cos(2*pi*k*f0*tt))
  let s = mean(x*sin(2*pi*k*f0*tt))
  let h[k] = 2*sqrt(c*c + s*s)
  let k = k + 1
end
let hsum = 0
let k = 2
while k < 11
  let hsum = hsum + h[k]*h[k]
  let k = k + 1
end
let thd_db = 20*log10(sqrt(hsum)/h[1])
let out_vpp = 2*h[1]
echo "thd_db $&thd_db" > results.txt
echo "out_vpp $&out_vpp" >> results.txt
* the stimulus it actually ran at, read off the input in the transient plot:
* the period between falling mid-level crossings (1.5 and 2.5 ms), peak to peak
setplot tran1
let vin_pp = maximum(v(inp)) - minimum(v(inp))
let vin_mid = (maximum(v(inp)) + minimum(v(inp)))/2
meas tran tper trig v(inp) val=$&vin_mid fall=1 targ v(inp) val=$&vin_mid fall=2
let fin_hz = 1/tper
echo "fin_hz $&fin_hz" >> results.txt
echo "vpp_in $&vin_pp" >> results.txt
.include meta.ctl
.endc
.end
