* ring: stability of the local loops at the output gates, which the loop-gain
* probe at the feedback point does not see. The unity-gain buffer at VDD/2
* sources (IL +1 mA) and then sinks (-1 mA) the load step's current, the
* output devices' gm ten times their quiescent value; a 2 mV, 5 ns input step
* at 0.5 us kicks it. ring_mv: the worse peak-to-peak of OUT over 4..6 us, long
* after the step has settled (a stable buffer: far below 1 uV).
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 dc {vdd/2} pulse({vdd/2} {vdd/2+2m} 0.5u 5n 5n 1u 10u)
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
IL out 0 dc 1m
.control
set num_threads=1
option method=gear
tran 2n 6u
meas tran pps pp v(out) from=4u to=6u
alter @il[dc] = -1m
tran 2n 6u
meas tran ppk pp v(out) from=4u to=6u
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
