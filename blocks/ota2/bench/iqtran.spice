* iqtran: quiescent supply current as the average supply current late in a
* transient where VDD ramps from 0 in 10 us (also shows the bias starts up).
* Unity-gain buffer, input and load at mid-supply as in op. VDD carries dc {vdd}
* so that meta.ctl's op sees the full supply.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
VMID mid 0 {vdd/2}
VIN inp 0 {vdd/2}
X1 vdd 0 inp out out ota2
RL out mid 2k
CL out 0 20p
.control
set num_threads=1
* uic: start from all nodes at 0 (without it the tran op is taken at the dc
* value, i.e. already running, and start-up would not be tested)
* time step: the supply current is read settled, long after a start-up of a
* few us: 50 ns (ngspice's default maximum, tstep); ota2.tstep reruns it halved
tran 50n 200u uic
meas tran iavg avg i(vdd) from=150u to=200u
meas tran iearly avg i(vdd) from=100u to=150u
meas tran vout_end find v(out) at=200u
let iq_ua = -iavg*1e6
* drift between the two late windows: non-zero means not yet settled
let drift_ua = (iearly - iavg)*1e6
echo "iq_ua $&iq_ua" > results.txt
echo "iq_drift_ua $&drift_ua" >> results.txt
echo "vout_v $&vout_end" >> results.txt
.include meta.ctl
.endc
.end
