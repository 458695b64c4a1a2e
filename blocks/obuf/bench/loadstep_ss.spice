* loadstep_ss: the small-signal side of loadstep, from the closed-loop output
* impedance: the second method of loadstep's 10 uA step (load_droop_lin), which
* holds loadstep's droop machinery to a method with no time axis. Unity-gain
* buffer at mid, 2 kOhm || 20 pF, 1 A AC into OUT at the quiescent point:
* v(out) = Zout(f). The response to loadstep's on edge (10 ns linear ramp) is
* built in ngspice from Re(Z) alone (causal system):
*   step      s(t)  = (2/pi) int Re Z(w) sin(w t)/w dw
*   its integral S1(t) = (2/pi) int Re Z(w) (1 - cos(w t))/w^2 dw (0 for t <= 0)
*   ramp      v(t)  = dI (S1(t) - S1(t - tr))/tr
* by trapezoids on a dense log grid, at a geometric grid of t (4 % apart) from
* tr/10 to 5 us; load_droop_on_mv = its peak for dI = 1 mA (loadstep's 10 uA
* step x 100 agrees within 1 %). load_reg_mv = dI |Zout(0)|.
* Not a second method of the 1 mA figures: the 1 mA step is 10x the output
* stage's quiescent current, whose gm grows along the step, so the linear
* peak is 6..33 % above loadstep's (and its settling up to 70 % off);
* loadstep_tr, a transient of its own, is their second method.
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
let di = 1m
let tr = 10n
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
let tk = tr/10
let vmax = 0
let tpk = 0
* (1 - cos(w t))/w^2 -> t^2/2 below the grid: that part is added as a rectangle
dowhile tk < 5u
  let t1 = tk
  let c1a = (1 - cos(wa*t1))/(wa^2)
  let c1b = (1 - cos(wb*t1))/(wb^2)
  let s1 = (2/pi)*(mean((ra*c1a + rb*c1b)/2*dw)*length(dw) + rz[0]*t1^2/2*w[0])
  let s0 = 0
  if tk > tr
    let t0 = tk - tr
    let c0a = (1 - cos(wa*t0))/(wa^2)
    let c0b = (1 - cos(wb*t0))/(wb^2)
    let s0 = (2/pi)*(mean((ra*c0a + rb*c0b)/2*dw)*length(dw) + rz[0]*t0^2/2*w[0])
  end
  let vs = di*(s1 - s0)/tr
  if abs(vs) > vmax
    let vmax = abs(vs)
    let tpk = tk
  end
  let tk = tk*1.04
end
let load_droop_on_mv = 1e3*vmax
let load_reg_mv = 1e3*di*abs(v(out)[0])
let load_tpk_us = 1e6*tpk
echo "load_droop_on_mv $&load_droop_on_mv" > results.txt
echo "load_reg_mv $&load_reg_mv" >> results.txt
echo "load_tpk_us $&load_tpk_us" >> results.txt
.include meta.ctl
.endc
.end
