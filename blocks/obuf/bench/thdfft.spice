* thdfft: THD by ngspice fft. Same stimulus as thd (unity gain, 1 kHz, 2.5 Vpp
* about mid-supply, 2 kOhm || 20 pF). Settle one period, keep exactly 4 periods,
* linearize to 2^12 points over [1 ms, 5 ms) (tstep = 4 ms/4096, tstop one step
* short of 5 ms so the window is coherent), rectangular window, fft; harmonic k
* sits in bin 4k. fin_hz and vpp_in are read from the input actually applied.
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
* time step: 1/100 of the 10th harmonic's period, a power-of-2 division of the
* 1 ms period for the FFT
tran 0.9765625u 4.9990234375m 1m 0.9765625u
* input as applied: mid crossings (falling ones lie inside the window) and span
let vmid = @vmid[dc]
meas tran tf1 when v(inp)=vmid fall=1
meas tran tf4 when v(inp)=vmid fall=4
meas tran vinpp pp v(inp)
let fin_hz = 3/(tf4 - tf1)
let vpp_in = vinpp
echo "fin_hz $&fin_hz" > results.txt
echo "vpp_in $&vpp_in" >> results.txt
linearize v(out)
let npts = length(v(out))
echo "fft_npts $&npts" >> results.txt
set specwindow=none
fft v(out)
let h = mag(v(out))
let hsum = 0
let k = 2
while k < 11
  let hsum = hsum + h[4*k]^2
  let k = k + 1
end
let thd_db = 20*log10(sqrt(hsum)/h[4])
let out_vpp = 2*h[4]
echo "thd_db $&thd_db" >> results.txt
echo "out_vpp $&out_vpp" >> results.txt
.include meta.ctl
.endc
.end
