* loop: loop gain of the unity-gain buffer by Middlebrook's double injection at
* the feedback point (probe Vp in series, Ip into the node; two AC runs), so the
* loop is never broken and the operating point is the closed-loop one.
* Load 20 pF || 2 kOhm to mid-supply.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 {vdd/2}
X1 vdd 0 inp fb out ota2
Vp fb out dc 0 ac 1
Ip 0 fb dc 0 ac 0
RL out mid 2k
CL out 0 20p
.control
set num_threads=1
ac dec 40 1 1g
alter @vp[acmag]=0
alter @ip[acmag]=1
ac dec 40 1 1g
* voltage and current loop gains, then T = (Tv*Ti - 1)/(Tv + Ti + 2)
let tv = -ac1.v(out)/ac1.v(fb)
let ti = ac2.i(vp)/(1 - ac2.i(vp))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dc_gain_db find tdb at=1
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
meas ac f180 when tph=-180 fall=1
let gbw_mhz = ugf/1e6
let pm_deg = 180 + ph_ugf
echo "dc_gain_db $&dc_gain_db" > results.txt
echo "gbw_mhz $&gbw_mhz" >> results.txt
echo "pm_deg $&pm_deg" >> results.txt
.include meta.ctl
.endc
.end
