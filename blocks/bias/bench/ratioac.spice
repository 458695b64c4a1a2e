* ratioac: second method for op's ratio_dv_pct (xcheck ratio): the ratio
* errors with the outputs moved apart (IN1B 0.3 V up, IN2 0.15 V down, IP1B
* 0.2 V down, IP2 0.1 V up from VDD/2; IN1A and IP1A at VDD/2), predicted from
* each output's small-signal conductance instead of solved at the moved
* voltages: each moved output is held at the middle of its move, and carries
* the move as its AC magnitude at 1 Hz; its relative AC current (the output
* conductance over the current, times the move: the midpoint rule of the DC
* difference) less that of the ratio's reference output (IN1A, IP1A: no AC of
* its own) is the ratio's error, in %. The four, signed, and the worst by
* magnitude with its sign, as op's. No DC solution at the moved voltages.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VN1 n1 0 {vdd/2}
VN2 n2 0 dc {vdd/2 + 0.15} ac 0.3
VN3 n3 0 dc {vdd/2 - 0.075} ac -0.15
VP1 p1 0 {vdd/2}
VP2 p2 0 dc {vdd/2 - 0.1} ac -0.2
VP3 p3 0 dc {vdd/2 + 0.05} ac 0.1
X1 vdd 0 n1 n2 n3 p1 p2 p3 bias
.control
set num_threads=1
op
let a1 = i(vn1)
let a2 = i(vn2)
let a3 = i(vn3)
let b1 = i(vp1)
let b2 = i(vp2)
let b3 = i(vp3)
ac lin 1 1 1
let d11n = (real(i(vn2))/op1.a2 - real(i(vn1))/op1.a1)*100
let d12n = (real(i(vn3))/op1.a3 - real(i(vn1))/op1.a1)*100
let d11p = (real(i(vp2))/op1.b2 - real(i(vp1))/op1.b1)*100
let d12p = (real(i(vp3))/op1.b3 - real(i(vp1))/op1.b1)*100
let dw = d11n
foreach d d12n d11p d12p
  if abs($d) > abs(dw)
    let dw = $d
  end
end
echo "ratio_dv_pct $&dw" > results.txt
echo "d11n_pct $&d11n" >> results.txt
echo "d12n_pct $&d12n" >> results.txt
echo "d11p_pct $&d11p" >> results.txt
echo "d12p_pct $&d12p" >> results.txt
.include meta.ctl
.endc
.end
