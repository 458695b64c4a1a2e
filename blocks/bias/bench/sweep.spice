* sweep: DC sweeps of the bias block.
* 1) supply sensitivity: VDD 3.0 -> 3.6 V with the NMOS outputs held 1.65 V
*    above VSS and the PMOS outputs 1.65 V below VDD (each output at a fixed
*    distance from its own rail, as a user's diode holds it): the change of
*    each output current over the 0.6 V, per volt, in % of its value at 3.3 V;
*    the worst output (psens_signed_pct_v: its signed figure, + when the
*    current's magnitude rises with VDD).
* 2) temperature coefficient of IN1A (the reference as delivered), box method
*    over -40..125 C: (max - min) / (I(27 C) x 165 K), ppm/K.
* 3) output compliance: each output swept towards its rail from 1.65 V; the
*    voltage from the rail at which its current has fallen 5 % below its value
*    at 1.65 V (NMOS: the output voltage; PMOS: VDD minus it); the worst output.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VN1 n1 0 1.65
VN2 n2 0 1.65
VN3 n3 0 1.65
VP1 p1 vdd -1.65
VP2 p2 vdd -1.65
VP3 p3 vdd -1.65
X1 vdd 0 n1 n2 n3 p1 p2 p3 bias
.control
set num_threads=1
* figures are kept in the const plot (every analysis opens a plot of its own)
setplot const
let psens = 0
let psig = 0
let comp = 0
let tcbox = 0
* 1) supply: each output signed (its current magnitude up with VDD: +), the
*    worst by magnitude; psens is its magnitude (the row), psens_signed keeps
*    the sign for the cross-check (smallsig: the same convention)
dc vdd 3.0 3.6 0.3
foreach o vn1 vn2 vn3 vp1 vp2 vp3
  let ii = abs(i($o))
  let s = (ii[2] - ii[0])/ii[1]/0.6*100
  if abs(s) > const.psens
    let const.psens = abs(s)
    let const.psig = s
  end
end
* 2) temperature, 5 K steps (27 C: between points 13 and 14, 25 and 30 C)
dc temp -40 125 5
let it = -i(vn1)
let i27 = it[13] + 0.4*(it[14] - it[13])
let const.tcbox = (vecmax(it) - vecmin(it))/i27/165*1e6
* 3) compliance: NMOS outputs down to 0, PMOS outputs up to VDD
foreach o vn1 vn2 vn3
  dc $o 1.65 0 -0.01
  let ii = -i($o)
  let thr = 0.95*ii[0]
  meas dc vc when ii=thr fall=1
  if vc > const.comp
    let const.comp = vc
  end
end
foreach o vp1 vp2 vp3
  dc $o -1.65 0 0.01
  let ii = i($o)
  let thr = 0.95*ii[0]
  meas dc vc when ii=thr fall=1
  let hr = -vc
  if hr > const.comp
    let const.comp = hr
  end
end
setplot const
echo "psens_pct_v $&psens" > results.txt
echo "psens_signed_pct_v $&psig" >> results.txt
echo "tc_ppm $&tcbox" >> results.txt
echo "comp_v $&comp" >> results.txt
.include meta.ctl
.endc
.end
