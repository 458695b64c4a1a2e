* linestep_ss: second method for linestep, from the supply-to-output transfer.
* Unity-gain buffer at mid, 2 kOhm || 20 pF, AC 1 on VDD: H(f) = v(out).
* The response to linestep's edge (dV = 0.3 V, 1 us linear ramp) is built in
* ngspice from Re(H) alone (causal system):
*   step      s(t)  = (2/pi) int Re H(w) sin(w t)/w dw
*   its integral S1(t) = (2/pi) int Re H(w) (1 - cos(w t))/w^2 dw (0 for t <= 0)
*   ramp      v(t)  = dV (S1(t) - S1(t - tr))/tr
* by trapezoids on a dense log grid (to 1 GHz), at a geometric grid of t from
* 1 ns (the start of the ramp kicks OUT through the supply-to-output
* capacitances within ~10 ns: that is the peak) to 10 us.
* Both edges, as linestep steps up and back down: the up edge with H at {vdd},
* the down edge with H at {vdd} + 0.3 V (a second AC run with VDD altered).
* line_dev = the larger of the edges' max |v| and the DC shift dV |H| at the
* lowest frequency (the tail long after the edge, which linestep's window also
* sees). Linear: it holds for small steps (a 30 mV step in linestep's deck
* agrees within 2 % at every corner); at -40 C and 3.0 V the 0.3 V edge drives
* the output stage past small signal and linestep reads up to ~30 % more.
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
let vsup = @vdd[dc]
ac dec 400 10 1g
let vup = vsup + 0.3
alter @vdd[dc] = $&vup
ac dec 400 10 1g
alter @vdd[dc] = $&vsup
setplot const
let dv = 0.3
let tr = 1u
let edge = vector(2)
let tpeak = vector(2)
let vdc = 0
let p = 0
dowhile p < 2
  if p = 0
    setplot ac1
  else
    setplot ac2
  end
  let w = 2*pi*real(frequency)
  let rh = real(v(out))
  let n = length(w)
  let m = n - 2
* trapezoid on the log grid: segment k runs from wa[k] to wb[k]
  let wa = w[0,m]
  let wb = w[1,m+1]
  let dw = wb - wa
  let ra = rh[0,m]
  let rb = rh[1,m+1]
  let tk = 1n
  let vmax = 0
  let tpk = 0
* (1 - cos(w t))/w^2 -> t^2/2 below the grid: that part is added as a rectangle
  dowhile tk < 10u
    let t1 = tk
    let c1a = (1 - cos(wa*t1))/(wa^2)
    let c1b = (1 - cos(wb*t1))/(wb^2)
    let s1 = (2/pi)*(mean((ra*c1a + rb*c1b)/2*dw)*length(dw) + rh[0]*t1^2/2*w[0])
    let s0 = 0
    if tk > tr
      let t0 = tk - tr
      let c0a = (1 - cos(wa*t0))/(wa^2)
      let c0b = (1 - cos(wb*t0))/(wb^2)
      let s0 = (2/pi)*(mean((ra*c0a + rb*c0b)/2*dw)*length(dw) + rh[0]*t0^2/2*w[0])
    end
    let vk = abs(const.dv*(s1 - s0)/const.tr)
    if vk > vmax
      let vmax = vk
      let tpk = tk
    end
    let tk = tk*1.04
  end
  let const.edge[p] = vmax
  let const.tpeak[p] = tpk
  if p = 0
    let const.vdc = const.dv*abs(v(out)[0])
  end
  setplot const
  let p = p + 1
end
let line_dev_mv = 1e3*max(max(edge[0], edge[1]), vdc)
let line_up_mv = 1e3*edge[0]
let line_dn_mv = 1e3*edge[1]
let line_dc_mv = 1e3*vdc
let line_tpk_us = tpeak[0]*1e6
echo "line_dev_mv $&line_dev_mv" > results.txt
echo "line_dev_up_mv $&line_up_mv" >> results.txt
echo "line_dev_dn_mv $&line_dn_mv" >> results.txt
echo "line_dc_mv $&line_dc_mv" >> results.txt
echo "line_tpk_us $&line_tpk_us" >> results.txt
.include meta.ctl
.endc
.end
