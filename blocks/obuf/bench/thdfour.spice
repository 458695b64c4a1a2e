* thdfour: second method for thd. THD by ngspice's fourier command over ten
* periods, in a transient of its own. Same stimulus as thd (unity gain, 1 kHz,
* 2.5 Vpp about mid-supply, 2 kOhm || 20 pF); H2..H10 over H1 as the row.
* fourier analyses the last period of the frequency it is given: given 100 Hz,
* that is the last 10 ms (ten periods of 1 kHz, after 1 ms of settling), and
* 1 kHz is its 10th multiple, H2..H10 its 20th..100th (nfreqs 101). It
* resamples that window on fourgridsize points (800: one per step) by cubic
* interpolation (polydegree 3; linear interpolation between the simulator's
* points, when one is off the grid, read -111 dB as -116 dB at 12.5 us steps).
* thd: gear, 0.5 us, two periods resampled linearly and single DFT bins in the
* control language. Here: trapezoidal, 12.5 us, fourier's own DFT.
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
.option reltol=1e-5 vntol=1e-7 method=trap
.control
set num_threads=1
* time step: the 10th harmonic (10 kHz, 100 us) is the fastest thing the
* figure reads (the loop's dynamics, MHz, are not excited by a 1 kHz sine): 12.5
* us, 1/8 of its period, the largest step that holds: at 6.25 us THD moves by
* 0.07 dB at most (sf_m40_3v6); 16 us moved it by 0.49 dB there, 20 us by 2.2 dB
tran 12.5u 11m 0 12.5u
set nfreqs=101
set polydegree=3
set fourgridsize=800
fourier 100 v(out)
* fourier11: the first fourier call, first vector; rows frequency, magnitude, phase
let fr = fourier11[0]
let mg = fourier11[1]
let hsum = 0
let k = 2
while k < 11
  let hsum = hsum + mg[10*k]^2
  let k = k + 1
end
let thd_db = 20*log10(sqrt(hsum)/mg[10])
let out_vpp = 2*mg[10]
let f1_hz = fr[10]
echo "thd_db $&thd_db" > results.txt
echo "out_vpp $&out_vpp" >> results.txt
echo "four_f1_hz $&f1_hz" >> results.txt
* the stimulus as applied, read off the input: mid crossings (falling) and span
let vmid = @vmid[dc]
meas tran tf1 when v(inp)=vmid fall=2
meas tran tf2 when v(inp)=vmid fall=10
meas tran vinpp pp v(inp) from=1m to=11m
let fin_hz = 8/(tf2 - tf1)
let vpp_in = vinpp
let np = length(time)
echo "fin_hz $&fin_hz" >> results.txt
echo "vpp_in $&vpp_in" >> results.txt
echo "tran_points $&np" >> results.txt
.include meta.ctl
.endc
.end
