* gradlin: second method for grad: the same threshold gradient (0.05 mV/um)
* on the same gradient netlist, but as a small signal: every finger's gate
* source carries it as its AC magnitude (gac) at 1 Hz around the operating
* point with no gradient. Linear: the shift of a ratio is the difference of the
* relative AC currents of its two outputs, in %; the worst. No large-signal
* term: a common centroid gives ~0 here exactly, its DC figure keeps the
* second-order rest.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VN1 n1 0 {vdd/2}
VN2 n2 0 {vdd/2}
VN3 n3 0 {vdd/2}
VP1 p1 0 {vdd/2}
VP2 p2 0 {vdd/2}
VP3 p3 0 {vdd/2}
X1 vdd 0 n1 n2 n3 p1 p2 p3 bias
.control
set num_threads=1
alterparam gac=0.05
reset
op
let a1 = i(vn1)
let a2 = i(vn2)
let a3 = i(vn3)
let b1 = i(vp1)
let b2 = i(vp2)
let b3 = i(vp3)
ac lin 1 1 1
let s11n = (real(i(vn2))/op1.a2 - real(i(vn1))/op1.a1)*100
let s12n = (real(i(vn3))/op1.a3 - real(i(vn1))/op1.a1)*100
let s11p = (real(i(vp2))/op1.b2 - real(i(vp1))/op1.b1)*100
let s12p = (real(i(vp3))/op1.b3 - real(i(vp1))/op1.b1)*100
let err = abs(s11n)
if abs(s12n) > err
  let err = abs(s12n)
end
if abs(s11p) > err
  let err = abs(s11p)
end
if abs(s12p) > err
  let err = abs(s12p)
end
echo "grad_err_pct $&err" > results.txt
echo "g11n_pct $&s11n" >> results.txt
echo "g12n_pct $&s12n" >> results.txt
echo "g11p_pct $&s11p" >> results.txt
echo "g12p_pct $&s12p" >> results.txt
alterparam gac=0
reset
.include meta.ctl
.endc
.end
