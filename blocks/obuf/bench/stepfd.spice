* stepfd: second method for loop (closed-loop peaking) and ring (the kick's
* early response), from the unity-gain buffer's own closed-loop AC response
* H = v(out)/v(inp), with no load current and with the buffer sourcing and
* sinking 1 mA.
*  - peaking: max |H| over |H| at the sweep's start (dB), read straight off
*    the closed loop (loop.spice computes it from the probed loop gain T as
*    T/(1+T));
*  - early_mv: ring.spice's kick (2 mV in 5 ns) at +-1 mA built from H in the
*    frequency domain,
*      s(t) = (2/pi) integral_0^inf Re(H(w) R(w)) sin(w t) / w dw,
*    R(w) = exp(-j w T/2) sin(w T/2) / (w T/2), the T = 5 ns ramp over an
*    ideal step; on a linear sweep of 5000 points from 50 kHz to 250 MHz
*    (w t at most 0.13 rad a point at 0.4 us; below 50 kHz Re H is its DC
*    value, whose part of the integral is H(0) Si(w1 t), Si by its series to
*    the fifth power: H(0) w1 t alone is 0.1 % of the step high at 1 us;
*    above 250 MHz |H| is below -27 dB and |R| below -13 dB); the
*    peak-to-peak of 2 mV x s(t) over 0.1..0.4 us after the kick starts
*    (ring.spice's 0.3..0.6 us) on a 1 ns grid, both window ends on it;
*    early_src_mv, early_snk_mv per load, early_mv the worse.
* Linear, where ring's 2 mV kick is not quite (the cold 3.0 V corners: up to
* 5 % apart; a 0.2 mV kick in ring's deck agrees within 0.6 % there).
* The overshoot of the 10 mV step is no longer built here: that step is not
* small-signal at the cold corners (step.spice), its second method is
* steptr.spice.
* No time axis is simulated: the transient's time step plays no part here.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 dc {vdd/2} ac 1
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
IL out 0 dc 0
.control
set num_threads=1
* the peaking on a log sweep (fine below the crossover too): ac1 no load, ac2
* sourcing, ac4 sinking; the kick on a linear one: ac3 sourcing, ac5 sinking
foreach il 0 1m -1m
  alter @il[dc] = $il
  ac dec 30 1 2g
  let hdb = db(v(out)/v(inp))
  let pk = vecmax(hdb) - hdb[0]
  if $il ne 0
    ac lin 5000 50k 250meg
    let w = 2*pi*real(frequency)
    let x = w*2.5e-9
    let h = real(v(out)/v(inp)*(cos(x) - j(sin(x)))*sin(x)/x)
    let n = length(w)
    let dw = w[1] - w[0]
    let h0 = h[0]
    let smax = -1e9
    let smin = 1e9
    let t = 100e-9
    while t < 400.5e-9
      let y = h*sin(w*t)/w
      let u = w[0]*t
      let s = 2/pi*(h0*(u - u^3/18 + u^5/600) + dw*(mean(y)*n - (y[0] + y[n-1])/2))
      let smax = max(smax, s)
      let smin = min(smin, s)
      let t = t + 1e-9
    end
    * (epp, not e: e is the constant of the const plot, and ac3.e would read it)
    let epp = 2*(smax - smin)
  end
end
alter @il[dc] = 0
echo "peak0_db $&ac1.pk" > results.txt
echo "peaks_db $&ac2.pk" >> results.txt
echo "peakk_db $&ac4.pk" >> results.txt
let peak_db = max(ac1.pk, max(ac2.pk, ac4.pk))
echo "peak_db $&peak_db" >> results.txt
echo "early_src_mv $&ac3.epp" >> results.txt
echo "early_snk_mv $&ac5.epp" >> results.txt
let early_mv = max(ac3.epp, ac5.epp)
echo "early_mv $&early_mv" >> results.txt
.include meta.ctl
.endc
.end
