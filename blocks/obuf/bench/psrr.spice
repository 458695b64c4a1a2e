* psrr: supply rejection of the unity-gain buffer at 1 kHz (ac on VDD), load 2 kOhm || 20 pF
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 dc {vdd} ac 1
VMID mid 0 {vdd/2}
VIN inp 0 {vdd/2}
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
.control
set num_threads=1
ac dec 10 10 100k
let rej = -db(v(out))
meas ac psrr_db find rej at=1k
echo "psrr_db $&psrr_db" > results.txt
.include meta.ctl
.endc
.end
