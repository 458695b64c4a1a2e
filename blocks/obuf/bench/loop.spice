* loop: loop gain of the unity-gain buffer by Middlebrook's double injection at
* the feedback point (probe Vp in series, Ip into the node; two AC runs), so the
* loop is never broken and the operating point is the closed-loop one.
* Load 20 pF || 2 kOhm to mid-supply. Then the same with the buffer sourcing and
* sinking 1 mA more (IL, the load step's current): the class-AB output's gm
* rises tenfold there, which is where a loop rings (pm_load_deg, the worse).
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 {vdd/2}
X1 vdd 0 inp fb out obuf
Vp fb out dc 0 ac 1
Ip 0 fb dc 0 ac 0
RL out mid 2k
CL out 0 20p
IL out 0 dc 0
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
* the same two injections with 1 mA sourced (IL from OUT: plots ac3, ac4) and
* sunk (into OUT: ac5, ac6)
alter @il[dc] = 1m
alter @vp[acmag] = 1
alter @ip[acmag] = 0
ac dec 40 1 1g
alter @vp[acmag] = 0
alter @ip[acmag] = 1
ac dec 40 1 1g
alter @il[dc] = -1m
alter @vp[acmag] = 1
alter @ip[acmag] = 0
ac dec 40 1 1g
alter @vp[acmag] = 0
alter @ip[acmag] = 1
ac dec 40 1 1g
let ts = (-ac3.v(out)/ac3.v(fb)*ac4.i(vp)/(1 - ac4.i(vp)) - 1)/(-ac3.v(out)/ac3.v(fb) + ac4.i(vp)/(1 - ac4.i(vp)) + 2)
let tk = (-ac5.v(out)/ac5.v(fb)*ac6.i(vp)/(1 - ac6.i(vp)) - 1)/(-ac5.v(out)/ac5.v(fb) + ac6.i(vp)/(1 - ac6.i(vp)) + 2)
let tsdb = db(ts)
let tsph = 180/pi*cph(ts)
let tkdb = db(tk)
let tkph = 180/pi*cph(tk)
meas ac ugfs when tsdb=0 fall=1
meas ac phs find tsph when tsdb=0 fall=1
meas ac ugfk when tkdb=0 fall=1
meas ac phk find tkph when tkdb=0 fall=1
let pm_src = 180 + phs
let pm_snk = 180 + phk
let gbw_src = ugfs/1e6
let gbw_snk = ugfk/1e6
let pm_load = min(pm_src, pm_snk)
echo "pm_src_deg $&pm_src" >> results.txt
echo "gbw_src_mhz $&gbw_src" >> results.txt
echo "pm_snk_deg $&pm_snk" >> results.txt
echo "gbw_snk_mhz $&gbw_snk" >> results.txt
echo "pm_load_deg $&pm_load" >> results.txt
alter @il[dc] = 0
.include meta.ctl
.endc
.end
