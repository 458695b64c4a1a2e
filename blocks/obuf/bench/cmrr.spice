* cmrr: common-mode rejection at 1 kHz measured in closed loop: the same ac source
* VC drives INP and sits in series in the feedback path, so v(out)/vc = Acm/(1+A)
* = 1/CMRR. Load 2 kOhm || 20 pF.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN in0 0 {vdd/2}
VC1 inp in0 dc 0 ac 1
VC2 inn out dc 0 ac 1
X1 vdd 0 inp inn out obuf
RL out mid 2k
CL out 0 20p
.control
set num_threads=1
ac dec 10 10 100k
let rej = -db(v(out))
meas ac cmrr_db find rej at=1k
echo "cmrr_db $&cmrr_db" > results.txt
.include meta.ctl
.endc
.end
