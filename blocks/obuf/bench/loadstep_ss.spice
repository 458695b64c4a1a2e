* loadstep_ss: second method for loadstep, from the closed-loop output
* impedance. Unity-gain buffer at mid, 2 kOhm || 20 pF, 1 A AC into OUT:
* v(out) = Zout(f), once at the quiescent point (IZ dc 0) and once with the
* 1 mA load drawn (IZ dc -1 mA). The response to loadstep's edges (dI = 1 mA,
* 10 ns linear ramp) is built in ngspice from Re(Z) alone (causal system):
*   step      s(t)  = (2/pi) int Re Z(w) sin(w t)/w dw
*   its integral S1(t) = (2/pi) int Re Z(w) (1 - cos(w t))/w^2 dw (0 for t <= 0)
*   ramp      v(t)  = dI (S1(t) - S1(t - tr))/tr
* by trapezoids on a dense log grid, at a geometric grid of t (4 % apart) from
* tr/10 to 5 us. Each edge is linearized where it matters: the peak comes in
* the first ~20 ns, at the state before the edge (on edge: Z at 0 mA; off edge:
* Z at 1 mA); the 1 mV settling tail lives at the state after it (on edge: Z at
* 1 mA; off edge: Z at 0 mA). load_droop_mv = the larger edge peak,
* load_settle_lin_us = the later edge's last grid time with |v - v(final)| >
* 1 mV, v(final) = dI Re Z at the lowest frequency; load_reg_mv = dI |Zout(0)|.
* Small signal: the 1 mA step is 10x the output stage's quiescent current, so
* the peak (22 % at most) differs from loadstep's large-signal one; loadstep's
* 10 uA step (x100) agrees with it within 1 %. The settling is far from linear
* (up to 70 % off): loadstep_tr is loadstep's second method for it.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 {vdd/2}
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
IZ 0 out dc 0 ac 1
.control
set num_threads=1
ac dec 1000 10 1g
alter @iz[dc] = -1m
ac dec 1000 10 1g
alter @iz[dc] = 0
setplot const
let di = 1m
let tr = 10n
* per Z (0: quiescent, 1: 1 mA): peak of |v| and settling time into 1 mV
let peak = vector(2)
let tpeak = vector(2)
let tsettle = vector(2)
let zdc = vector(2)
let p = 0
dowhile p < 2
  if p = 0
    setplot ac1
  else
    setplot ac2
  end
  let w = 2*pi*real(frequency)
  let rz = real(v(out))
  let n = length(w)
  let m = n - 2
* trapezoid on the log grid: segment k runs from wa[k] to wb[k]
  let wa = w[0,m]
  let wb = w[1,m+1]
  let dw = wb - wa
  let ra = rz[0,m]
  let rb = rz[1,m+1]
  let vfin = const.di*rz[0]
  let tk = const.tr/10
  let vmax = 0
  let tpk = 0
  let tset = 0
* (1 - cos(w t))/w^2 -> t^2/2 below the grid: that part is added as a rectangle
  dowhile tk < 5u
    let t1 = tk
    let c1a = (1 - cos(wa*t1))/(wa^2)
    let c1b = (1 - cos(wb*t1))/(wb^2)
    let s1 = (2/pi)*(mean((ra*c1a + rb*c1b)/2*dw)*length(dw) + rz[0]*t1^2/2*w[0])
    let s0 = 0
    if tk > const.tr
      let t0 = tk - const.tr
      let c0a = (1 - cos(wa*t0))/(wa^2)
      let c0b = (1 - cos(wb*t0))/(wb^2)
      let s0 = (2/pi)*(mean((ra*c0a + rb*c0b)/2*dw)*length(dw) + rz[0]*t0^2/2*w[0])
    end
    let vs = const.di*(s1 - s0)/const.tr
    if abs(vs) > vmax
      let vmax = abs(vs)
      let tpk = tk
    end
    if abs(vs - vfin) > 1m
      let tset = tk
    end
    let tk = tk*1.04
  end
  let const.peak[p] = vmax
  let const.tpeak[p] = tpk
  let const.tsettle[p] = tset
  let const.zdc[p] = abs(v(out)[0])
  setplot const
  let p = p + 1
end
* on edge: peak at 0 mA, tail at 1 mA; off edge: peak at 1 mA, tail at 0 mA
let load_droop_mv = 1e3*max(peak[0], peak[1])
let load_settle_lin_us = 1e6*max(tsettle[1], tsettle[0])
let load_droop_on_mv = 1e3*peak[0]
let load_droop_off_mv = 1e3*peak[1]
let load_settle_lin_on_us = 1e6*tsettle[1]
let load_settle_lin_off_us = 1e6*tsettle[0]
let load_reg_mv = 1e3*di*zdc[0]
let load_tpk_us = 1e6*tpeak[0]
echo "load_droop_mv $&load_droop_mv" > results.txt
echo "load_settle_lin_us $&load_settle_lin_us" >> results.txt
echo "load_droop_on_mv $&load_droop_on_mv" >> results.txt
echo "load_droop_off_mv $&load_droop_off_mv" >> results.txt
echo "load_settle_lin_on_us $&load_settle_lin_on_us" >> results.txt
echo "load_settle_lin_off_us $&load_settle_lin_off_us" >> results.txt
echo "load_reg_mv $&load_reg_mv" >> results.txt
echo "load_tpk_us $&load_tpk_us" >> results.txt
.include meta.ctl
.endc
.end
