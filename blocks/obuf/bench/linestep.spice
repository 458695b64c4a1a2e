* linestep: unity-gain buffer at mid (input and load return at the nominal
* VDD/2, fixed), 2 kOhm || 20 pF; VDD steps from {vdd} to {vdd}+0.3 V with a
* 1 us linear edge at 5 us and back (1 us edge) at 35 us. line_dev = worst
* |vout - vout before the first edge| over both edges (includes the DC shift).
* reltol 1e-6: the deviations are 0.1 mV on a 1.65 V node (the default reltol
* allows 1.6 mV; 1e-5 still read the first-edge kick 4 % low).
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 6u {vdd+0.3} 35u {vdd+0.3} 36u {vdd})
VMID mid 0 {vdd/2}
VIN inp 0 {vdd/2}
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
.control
set num_threads=1
option reltol=1e-6
* time step: the fastest thing here is the 1 us supply edge (the loop follows
* it quasi-statically, its own time constant being ~15 ns): 20 ns, 1/50 of it
tran 20n 65u 0 20n
meas tran v0 avg v(out) from=4u to=5u
let e = abs(v(out) - v0)
meas tran dup max e from=5u to=35u
meas tran ddn max e from=35u to=65u
let line_dev_mv = 1e3*max(dup, ddn)
let line_dev_up_mv = 1e3*dup
let line_dev_dn_mv = 1e3*ddn
echo "line_dev_mv $&line_dev_mv" > results.txt
echo "line_dev_up_mv $&line_dev_up_mv" >> results.txt
echo "line_dev_dn_mv $&line_dev_dn_mv" >> results.txt
.include meta.ctl
.endc
.end
