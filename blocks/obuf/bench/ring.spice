* ring: stability of the buffer while it sources and sinks the load step's
* current, in the time domain. The unity-gain buffer at VDD/2 sources (IL
* +1 mA) and then sinks (-1 mA); a 2 mV, 5 ns input step at 0.2 us kicks it.
* ring_mv: the worse peak-to-peak of OUT over 1.7..2.0 us, 1.5 us after the
* kick (40 periods at 140 MHz; a stable buffer: far below 1 uV, a gate loop
* damped to zeta = 0.01 at 65 MHz still below 10 uV; one that
* oscillates: tens of mV).
* early_mv: the same peak-to-peak over 0.3..0.6 us, 0.1 us after the kick,
* where the kick's response is still measurable (3 to 23 uV when stable: the
* end of its rise at the slow corners, its overshoot and the first undershoot;
* the limit cycle when the buffer oscillates); early_src_mv and early_snk_mv
* per load, early_mv the worse. Its second method is stepfd.spice (the same
* kick built from the closed-loop AC response); ring_mv itself sits at the
* simulator's floor when stable, where no second method can follow it. VWIN
* puts time points exactly at the window's ends (a PWL corner is a
* breakpoint; meas pp does not interpolate at from and to).
* Time step: at most a twentieth of the period of the fastest dynamics that can
* ring, the highest frequency where the loop gain is above -20 dB (loop.f20_mhz:
* up to ~140 MHz at every corner, so 0.3 ns holds up to 166 MHz; the test
* obuf.tstep holds this step against f20 of every corner run and reruns the
* bench with the step halved). A 2 ns step damped a 68 MHz oscillation away.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 dc {vdd/2} pulse({vdd/2} {vdd/2+2m} 0.2u 5n 5n 1u 10u)
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
IL out 0 dc 1m
VWIN win 0 pwl(0 0 0.3u 0 0.6u 0)
.control
set num_threads=1
option method=gear
tran 0.3n 2u 0 0.3n
meas tran pps pp v(out) from=1.7u to=2u
meas tran eps pp v(out) from=0.3u to=0.6u
alter @il[dc] = -1m
tran 0.3n 2u 0 0.3n
meas tran ppk pp v(out) from=1.7u to=2u
meas tran epk pp v(out) from=0.3u to=0.6u
let rs = tran1.pps*1e3
let rk = tran2.ppk*1e3
let ring_mv = max(rs, rk)
let es = tran1.eps*1e3
let ek = tran2.epk*1e3
let early_mv = max(es, ek)
echo "ring_mv $&ring_mv" > results.txt
echo "ring_src_mv $&rs" >> results.txt
echo "ring_snk_mv $&rk" >> results.txt
echo "early_mv $&early_mv" >> results.txt
echo "early_src_mv $&es" >> results.txt
echo "early_snk_mv $&ek" >> results.txt
alter @il[dc] = 0
.include meta.ctl
.endc
.end
