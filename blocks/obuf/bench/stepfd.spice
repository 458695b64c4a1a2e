* stepfd: second method for step (overshoot) and loop (closed-loop peaking),
* from the unity-gain buffer's own closed-loop AC response H = v(out)/v(inp),
* with no load current and with the buffer sourcing and sinking 1 mA.
*  - peaking: max |H| over |H| at the sweep's start (dB), read straight off
*    the closed loop (loop.spice computes it from the probed loop gain T as
*    T/(1+T));
*  - overshoot: the step response built from H in the frequency domain,
*      s(t) = (2/pi) integral_0^inf Re H(w) sin(w t) / w dw,
*    on a linear sweep of 5000 points from 50 kHz to 250 MHz (w t at most
*    0.31 rad a point over 1 us; below 50 kHz Re H is its DC value, whose part
*    of the integral is H(0) Si(w1 t) ~ H(0) w1 t; above 250 MHz |H| is below
*    -30 dB), on a 2 ns grid of t; overshoot = (max s - H(0)) / H(0).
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
* the peaking on a log sweep (fine below the crossover too), the step on a linear one
foreach il 0 1m -1m
  alter @il[dc] = $il
  ac dec 30 1 2g
  let hdb = db(v(out)/v(inp))
  let pk = vecmax(hdb) - hdb[0]
  ac lin 5000 50k 250meg
  let h = real(v(out)/v(inp))
  let w = 2*pi*real(frequency)
  let n = length(w)
  let dw = w[1] - w[0]
  let h0 = h[0]
  let smax = -1e9
  let t = 2e-9
  while t < 1e-6
    let y = h*sin(w*t)/w
    let s = 2/pi*(h0*w[0]*t + dw*(mean(y)*n - (y[0] + y[n-1])/2))
    let smax = max(smax, s)
    let t = t + 2e-9
  end
  let os = (smax - h0)/h0*100
end
alter @il[dc] = 0
echo "peak0_db $&ac1.pk" > results.txt
echo "peaks_db $&ac3.pk" >> results.txt
echo "peakk_db $&ac5.pk" >> results.txt
let peak_db = max(ac1.pk, max(ac3.pk, ac5.pk))
echo "peak_db $&peak_db" >> results.txt
echo "os0_pct $&ac2.os" >> results.txt
echo "oss_pct $&ac4.os" >> results.txt
echo "osk_pct $&ac6.os" >> results.txt
let overshoot = max(ac2.os, max(ac4.os, ac6.os))
echo "overshoot_pct $&overshoot" >> results.txt
.include meta.ctl
.endc
.end
