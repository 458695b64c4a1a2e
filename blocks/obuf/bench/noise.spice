* noise: input-referred noise density of the unity-gain buffer at 1 kHz
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 dc {vdd/2} ac 1
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
.control
set num_threads=1
* one frequency point: meas does not work on noise plots
noise v(out) vin lin 1 1k 1k
setplot noise1
let en_nv = inoise_spectrum*1e9
echo "en_nv $&en_nv" > results.txt
.include meta.ctl
.endc
.end
