* iqtran: second method for op.iq_ua. The quiescent supply current as the
* average of -i(VDD) late in a transient that starts with every node at 0 V
* (uic) and ramps VDD from 0 to {vdd} in 10 us: the state the buffer reaches
* by starting up, not the one the DC solver lands on. Unity-gain buffer, input
* and load return at VDD/2 as in op, ramped with the supply (an input held at
* 1.65 V while VDD is still at 0 would forward-bias the pair's junctions).
* Gear integration: the bias loop snaps on during the ramp (x1.nbn jumps in
* ns) and trapezoidal integration rang there into a too-small step.
* Average over 40..60 us (settled within 1 us of the end of the ramp at every
* corner); iq_drift_ua = the 30..40 us average minus it (0 when settled).
* VDD, VMID, VIN carry their DC values too, so meta.ctl's op sees the full supply.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
VMID mid 0 dc {vdd/2} pwl(0 0 10u {vdd/2})
VIN inp 0 dc {vdd/2} pwl(0 0 10u {vdd/2})
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
.option method=gear
.control
set num_threads=1
* uic: start from all nodes at 0 (without it the tran op is taken at the DC
* values, i.e. already running, and the route would be the op's own)
* time step: the supply ramps in 10 us and the current is read late, settled,
* but the bias loop snaps on during the ramp in ns: 20 ns (at 100 ns the R+C
* view, whose element order differs from one extraction to the next, ran into
* a too-small step at tt on one of them; 20 ns ran on both)
tran 100n 60u 0 20n uic
meas tran iavg avg i(vdd) from=40u to=60u
meas tran iearly avg i(vdd) from=30u to=40u
meas tran vout_end find v(out) at=60u
let iq_ua = -iavg*1e6
let drift_ua = (iavg - iearly)*1e6
let npts = length(time)
echo "iq_ua $&iq_ua" > results.txt
echo "iq_drift_ua $&drift_ua" >> results.txt
echo "vout_v $&vout_end" >> results.txt
echo "tran_points $&npts" >> results.txt
.include meta.ctl
.endc
.end
