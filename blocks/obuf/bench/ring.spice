* ring: stability of the buffer while it sources and sinks the load step's
* current, in the time domain. The unity-gain buffer at VDD/2 sources (IL
* +1 mA) and then sinks (-1 mA); a 2 mV, 5 ns input step at 0.2 us kicks it.
* ring_mv: the worse peak-to-peak of OUT over 1.7..2.0 us, 1.5 us after the
* kick (40 periods at 140 MHz; a stable buffer: far below 1 uV, a gate loop
* damped to zeta = 0.01 at 65 MHz still below 10 uV; one that
* oscillates: tens of mV).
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
.control
set num_threads=1
option method=gear
tran 0.3n 2u 0 0.3n
meas tran pps pp v(out) from=1.7u to=2u
alter @il[dc] = -1m
tran 0.3n 2u 0 0.3n
meas tran ppk pp v(out) from=1.7u to=2u
let rs = tran1.pps*1e3
let rk = tran2.ppk*1e3
let ring_mv = max(rs, rk)
echo "ring_mv $&ring_mv" > results.txt
echo "ring_src_mv $&rs" >> results.txt
echo "ring_snk_mv $&rk" >> results.txt
alter @il[dc] = 0
.include meta.ctl
.endc
.end
