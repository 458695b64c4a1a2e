* optran: second method for iref (and the row's iref_dev_pct) and comp, by
* transients instead of DC.
* 1) iref: VDD ramped from 0 in 10 us, every node from 0 V (uic): IN1A
*    averaged over 60..80 us, the state start-up reaches, not the DC
*    solver's. Outputs follow the supply at VDD/2.
* 2) comp: at full supply, every output ramped slowly (200 us) from VDD/2
*    towards its rail at once (NMOS outputs down to 0, PMOS outputs up to
*    VDD): quasi-static; the voltage from the rail at which each current has
*    fallen 5 % below its value at the start; the worst output. (sweep starts
*    from 1.65 V: at the 3.0 and 3.6 V corners the two start 0.15 V apart.)
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
* each output: VDD/2 and a series source that ramps it in part 2
EN1 n1x 0 vdd 0 0.5
VN1 n1x n1 dc 0 pwl(0 0 1 0)
EN2 n2x 0 vdd 0 0.5
VN2 n2x n2 dc 0 pwl(0 0 1 0)
EN3 n3x 0 vdd 0 0.5
VN3 n3x n3 dc 0 pwl(0 0 1 0)
EP1 p1x 0 vdd 0 0.5
VP1 p1x p1 dc 0 pwl(0 0 1 0)
EP2 p2x 0 vdd 0 0.5
VP2 p2x p2 dc 0 pwl(0 0 1 0)
EP3 p3x 0 vdd 0 0.5
VP3 p3x p3 dc 0 pwl(0 0 1 0)
X1 vdd 0 n1 n2 n3 p1 p2 p3 bias
.control
set num_threads=1
option method=gear
op
let vtop = v(vdd)
let vmid = v(vdd)/2
* 1) start-up ramp, late average
* time step: a start-up of a few us read late and settled: 100 ns (the
* default maximum, tstep); bias.tstep reruns it halved
tran 100n 80u uic
meas tran iavg avg i(vn1) from=60u to=80u
let iref = iavg*1e6
setplot const
let comp = 0
let iref = tran1.iref
* 2) quasi-static output ramps at full supply (no uic: from the op)
setplot op1
let dp = op1.vmid - op1.vtop
alter @vdd[pwl] = [ 0 $&vtop 1 $&vtop ]
* the series source is v(x) - v(out): vmid lowers an NMOS output to 0,
* vmid - vtop raises a PMOS output to VDD
alter @vn1[pwl] = [ 0 0 200u $&vmid ]
alter @vn2[pwl] = [ 0 0 200u $&vmid ]
alter @vn3[pwl] = [ 0 0 200u $&vmid ]
alter @vp1[pwl] = [ 0 0 200u $&dp ]
alter @vp2[pwl] = [ 0 0 200u $&dp ]
alter @vp3[pwl] = [ 0 0 200u $&dp ]
* time step: a 200 us ramp read quasi-statically: 0.5 us, 1/400 of it
tran 0.5u 200u
foreach o vn1 vn2 vn3
  let ii = abs(i($o))
  let thr = 0.95*ii[0]
  meas tran tc when ii=thr fall=1
  let vc = op1.vmid*(1 - tc/200u)
  if vc > const.comp
    let const.comp = vc
  end
end
foreach o vp1 vp2 vp3
  let ii = abs(i($o))
  let thr = 0.95*ii[0]
  meas tran tc when ii=thr fall=1
  let hr = op1.vtop - (op1.vmid + (op1.vtop - op1.vmid)*tc/200u)
  if hr > const.comp
    let const.comp = hr
  end
end
setplot const
* the row iref's figure from the same late average: |I - 5 uA| / 5 uA, %
let dev = abs(iref - 5)/5*100
echo "iref_ua $&iref" > results.txt
echo "iref_dev_pct $&dev" >> results.txt
echo "comp_v $&comp" >> results.txt
.include meta.ctl
.endc
.end
