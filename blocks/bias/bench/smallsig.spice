* smallsig: second method for psens and tc.
* 1) psens: small signal at the corner's supply instead of the 3.0..3.6 V secant: 1 V AC on
*    VDD at 1 Hz, each output held as in sweep (NMOS 1.65 V above VSS, PMOS
*    1.65 V below VDD, so its AC follows VDD); |Re(i_out)| / I_out, % per V;
*    the worst output (psens_signed_pct_v: signed, Re(i_out) / I_out, + when
*    the current's magnitude rises with VDD, as sweep's).
* 2) tc: three operating points at -40, 27 and 125 C set by `option temp`
*    (not a temperature sweep): (max - min) / (I(27) x 165 K), ppm/K, of IN1A.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 dc {vdd} ac 1
VN1 n1 0 1.65
VN2 n2 0 1.65
VN3 n3 0 1.65
VP1 p1 vdd -1.65
VP2 p2 vdd -1.65
VP3 p3 vdd -1.65
X1 vdd 0 n1 n2 n3 p1 p2 p3 bias
.control
set num_threads=1
* the corner's temperature, read from meta.inc's sensor, to return to it
op
let tcorner = 27 + (v(meta_t) - 1)*1e3
let i0n1 = i(vn1)
let i0n2 = i(vn2)
let i0n3 = i(vn3)
let i0p1 = i(vp1)
let i0p2 = i(vp2)
let i0p3 = i(vp3)
ac lin 1 1 1
setplot const
let psens = 0
let psig = 0
setplot ac1
* each output signed: Re(i) / I is d|I|/|I| per volt whichever way the pin's
* current flows (+ when its magnitude rises with VDD, as sweep)
let s1 = real(i(vn1))/op1.i0n1*100
let s2 = real(i(vn2))/op1.i0n2*100
let s3 = real(i(vn3))/op1.i0n3*100
let s4 = real(i(vp1))/op1.i0p1*100
let s5 = real(i(vp2))/op1.i0p2*100
let s6 = real(i(vp3))/op1.i0p3*100
let ps = s1
foreach s s2 s3 s4 s5 s6
  if abs($s) > abs(ps)
    let ps = $s
  end
end
let const.psens = abs(ps)
let const.psig = ps
* 2) temperature by separate operating points
option temp=-40
op
let ia = -i(vn1)
option temp=27
op
let ib = -i(vn1)
option temp=125
op
let ic = -i(vn1)
let hi = op2.ia
let lo = op2.ia
if op3.ib > hi
  let hi = op3.ib
end
if op3.ib < lo
  let lo = op3.ib
end
if ic > hi
  let hi = ic
end
if ic < lo
  let lo = ic
end
let tcbox = (hi - lo)/op3.ib/165*1e6
option temp=$&op1.tcorner
echo "psens_pct_v $&const.psens" > results.txt
echo "psens_signed_pct_v $&const.psig" >> results.txt
echo "tc_ppm $&tcbox" >> results.txt
.include meta.ctl
.endc
.end
