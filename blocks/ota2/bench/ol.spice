* ol: open-loop gain, GBW, PM, PSRR and CMRR with the loop closed for DC only:
* OUT returns to INN through 1e9 H (open above ~1 mHz), INN is AC-driven from VA
* through 1 F, INP at mid-supply. Gains use the node voltages at INP/INN, so the
* L/C dividers do not enter. Load 2 kOhm || 20 pF.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 dc {vdd} ac 0
VMID mid 0 {vdd/2}
VIN in0 0 {vdd/2}
VCM inp in0 dc 0 ac 0
VA va 0 dc 0 ac 1
CA va inn 1
LF out inn 1e9
X1 vdd 0 inp inn out ota2
RL out mid 2k
CL out 0 20p
.control
set num_threads=1
* 1) differential: AC on INN only; A = v(out)/(v(inp)-v(inn))
ac dec 40 1 1g
let a = v(out)/(v(inp) - v(inn))
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac dc_gain_db find adb at=1
meas ac ugf when adb=0 fall=1
meas ac ph_ugf find aph when adb=0 fall=1
let gbw_mhz = ugf/1e6
let pm_deg = 180 + ph_ugf
* 2) the same at 1 kHz only, 3) AC on VDD, 4) same AC on both inputs
ac lin 1 1k 1k
let adm = abs(v(out)/(v(inp) - v(inn)))
alter @va[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1k 1k
let avdd = abs(v(out)/v(vdd))
alter @vdd[acmag] = 0
alter @va[acmag] = 1
alter @vcm[acmag] = 1
ac lin 1 1k 1k
let acm = abs(v(out)/v(inp))
let psrr_db = 20*log10(ac2.adm/ac3.avdd)
let cmrr_db = 20*log10(ac2.adm/ac4.acm)
let dc_gain_db = ac1.dc_gain_db
let gbw_mhz = ac1.gbw_mhz
let pm_deg = ac1.pm_deg
echo "dc_gain_db $&dc_gain_db" > results.txt
echo "gbw_mhz $&gbw_mhz" >> results.txt
echo "pm_deg $&pm_deg" >> results.txt
echo "psrr_db $&psrr_db" >> results.txt
echo "cmrr_db $&cmrr_db" >> results.txt
.include meta.ctl
.endc
.end
