* op: quiescent supply current of the unity-gain buffer, input and load at mid-supply
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 {vdd/2}
X1 vdd 0 inp out out ota2
RL out mid 2k
CL out 0 20p
.control
set num_threads=1
op
let iq_ua = -i(vdd)*1e6
let vout_v = v(out)
let vos_mv = (v(out)-v(inp))*1e3
echo "iq_ua $&iq_ua" > results.txt
echo "vout_v $&vout_v" >> results.txt
echo "vos_mv $&vos_mv" >> results.txt
.include meta.ctl
.endc
.end
