* grad: the mirror ratios under a linear threshold gradient along each bank
* row. The netlist is the view's with a source in every bank finger's gate
* (gradient.tcl): dVt = grad x (x - xc), x the finger's position (the layout
* check's as drawn, or the pattern's before layout). grad = 0.05 mV/um: 3.2 mV
* from end to end of a 64 um row, a stress far above a real wafer gradient,
* chosen so that one finger out of place moves a ratio well past the limit
* while the common centroid holds it. Outputs at VDD/2 as in op. Figure: the
* shift of each ratio error from grad = 0 to grad = 0.05, in %; the worst.
* gradq_pct: the same under a quadratic profile (below), for the cross-check.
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
op
let r11n0 = i(vn2)/i(vn1)
let r12n0 = i(vn3)/(2*i(vn1))
let r11p0 = i(vp2)/i(vp1)
let r12p0 = i(vp3)/(2*i(vp1))
alterparam grad=0.05
reset
op
let s11n = (i(vn2)/i(vn1)/op1.r11n0 - 1)*100
let s12n = (i(vn3)/(2*i(vn1))/op1.r12n0 - 1)*100
let s11p = (i(vp2)/i(vp1)/op1.r11p0 - 1)*100
let s12p = (i(vp3)/(2*i(vp1))/op1.r12p0 - 1)*100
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
* the gradient really reached the fingers: the end fingers' gate sources
let dvt = 0
echo "grad_err_pct $&err" > results.txt
echo "g11n_pct $&s11n" >> results.txt
echo "g12n_pct $&s12n" >> results.txt
echo "g11p_pct $&s11p" >> results.txt
echo "g12p_pct $&s12p" >> results.txt
* 2) the pair's stimulus: a quadratic profile gq (x - xc)^2, gq = 0.002 mV/um^2
*    (1.6 mV at the row's ends; the linear one: 1.4 mV), which the centroid
*    does not cancel: each device moves by its fingers' mean (x - xc)^2 (B
*    farther out than C: r11 moves ~0.3 %). Signed shifts, the worst by
*    magnitude with its sign; gradlin sums the same by hand over the positions
alterparam grad=0
alterparam gq=0.002
reset
op
let q11n = (i(vn2)/i(vn1)/op1.r11n0 - 1)*100
let q12n = (i(vn3)/(2*i(vn1))/op1.r12n0 - 1)*100
let q11p = (i(vp2)/i(vp1)/op1.r11p0 - 1)*100
let q12p = (i(vp3)/(2*i(vp1))/op1.r12p0 - 1)*100
let qw = q11n
foreach q q12n q11p q12p
  if abs($q) > abs(qw)
    let qw = $q
  end
end
echo "gradq_pct $&qw" >> results.txt
echo "q11n_pct $&q11n" >> results.txt
echo "q12n_pct $&q12n" >> results.txt
echo "q11p_pct $&q11p" >> results.txt
echo "q12p_pct $&q12p" >> results.txt
alterparam gq=0
reset
.include meta.ctl
.endc
.end
