* loop: loop gain of the unity-gain buffer by Middlebrook's double injection at
* the feedback point (probe Vp in series, Ip into the node; two AC runs), so the
* loop is never broken and the operating point is the closed-loop one.
* Load 20 pF || 2 kOhm to mid-supply, with no load current and with the buffer
* sourcing and sinking 1 mA more (IL, the load step's current: the class-AB
* output's gm rises tenfold there, which is where its gate loops ring).
* At each load current margins.ctl reads every crossing: the phase-margin rows
* take the worst 0 dB crossing (a resonance can lift the gain over 0 dB again),
* gain margin at every -180 deg crossing, closed-loop peaking, and f20, the
* highest frequency with the loop gain above -20 dB (the transient benches'
* time step is set from it). 30 points a decade to 2 GHz: 8 % steps at the
* 60 to 150 MHz where the gate loops resonate (50 a decade moved no margin by
* more than 0.02 deg or 0.01 dB).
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
* no load current (plots ac1, ac2), sourcing 1 mA (IL from OUT: ac3, ac4),
* sinking 1 mA (into OUT: ac5, ac6)
foreach il 0 1m -1m
  alter @il[dc] = $il
  alter @vp[acmag] = 1
  alter @ip[acmag] = 0
  ac dec 30 1 2g
  alter @vp[acmag] = 0
  alter @ip[acmag] = 1
  ac dec 30 1 2g
end
alter @il[dc] = 0
* voltage and current loop gains, then T = (Tv*Ti - 1)/(Tv + Ti + 2)
* results.txt: every 0 dB crossing first (margins.ctl: xing_<load><n> MHz phase
* margin), then the figures
echo "" > results.txt
setplot ac1
set mtag = 0
let t = (-ac1.v(out)/ac1.v(fb)*ac2.i(vp)/(1 - ac2.i(vp)) - 1)/(-ac1.v(out)/ac1.v(fb) + ac2.i(vp)/(1 - ac2.i(vp)) + 2)
let tdb = db(t)
meas ac dc_gain_db find tdb at=1
meas ac ugf when tdb=0 fall=1
.include margins.ctl
let gbw_mhz = ugf/1e6
let pm_deg = m_pm
let nx0 = m_nx
let gm0_db = m_gm
let peak0_db = m_peak
let f20 = m_f20
setplot ac3
set mtag = s
let t = (-ac3.v(out)/ac3.v(fb)*ac4.i(vp)/(1 - ac4.i(vp)) - 1)/(-ac3.v(out)/ac3.v(fb) + ac4.i(vp)/(1 - ac4.i(vp)) + 2)
let tdb = db(t)
meas ac ugfs when tdb=0 fall=1
.include margins.ctl
let gbw_src = ugfs/1e6
let pm_src = m_pm
let nxs = m_nx
let gms_db = m_gm
let peaks_db = m_peak
let f20 = max(ac1.f20, m_f20)
setplot ac5
set mtag = k
let t = (-ac5.v(out)/ac5.v(fb)*ac6.i(vp)/(1 - ac6.i(vp)) - 1)/(-ac5.v(out)/ac5.v(fb) + ac6.i(vp)/(1 - ac6.i(vp)) + 2)
let tdb = db(t)
meas ac ugfk when tdb=0 fall=1
.include margins.ctl
let gbw_snk = ugfk/1e6
let pm_snk = m_pm
let nxk = m_nx
let gmk_db = m_gm
let peakk_db = m_peak
let f20_mhz = max(ac3.f20, m_f20)/1e6
let pm_load = min(ac3.pm_src, pm_snk)
let gm_db = min(ac1.gm0_db, min(ac3.gms_db, gmk_db))
let peak_db = max(ac1.peak0_db, max(ac3.peaks_db, peakk_db))
echo "dc_gain_db $&ac1.dc_gain_db" >> results.txt
echo "gbw_mhz $&ac1.gbw_mhz" >> results.txt
echo "pm_deg $&ac1.pm_deg" >> results.txt
echo "nx0 $&ac1.nx0" >> results.txt
echo "gm0_db $&ac1.gm0_db" >> results.txt
echo "peak0_db $&ac1.peak0_db" >> results.txt
echo "pm_src_deg $&ac3.pm_src" >> results.txt
echo "gbw_src_mhz $&ac3.gbw_src" >> results.txt
echo "nxs $&ac3.nxs" >> results.txt
echo "gms_db $&ac3.gms_db" >> results.txt
echo "peaks_db $&ac3.peaks_db" >> results.txt
echo "pm_snk_deg $&pm_snk" >> results.txt
echo "gbw_snk_mhz $&gbw_snk" >> results.txt
echo "nxk $&nxk" >> results.txt
echo "gmk_db $&gmk_db" >> results.txt
echo "peakk_db $&peakk_db" >> results.txt
echo "pm_load_deg $&pm_load" >> results.txt
echo "gm_db $&gm_db" >> results.txt
echo "peak_db $&peak_db" >> results.txt
echo "f20_mhz $&f20_mhz" >> results.txt
.include meta.ctl
.endc
.end
