* op: the bias block's output currents and mirror ratios at its operating
* point; every output held at VDD/2 (the gate of a user's diode sits about
* there). IN1A is the reference current as the block delivers it (a 1:1
* copy); ratios between outputs of one array (the diode's own current has no
* pin): r11 = B/C (the 1:1 pair), r12 = D/(2 B) (the 1:2 output).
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
let in1a = -i(vn1)*1e6
let in1b = -i(vn2)*1e6
let in2 = -i(vn3)*1e6
let ip1a = i(vp1)*1e6
let ip1b = i(vp2)*1e6
let ip2 = i(vp3)*1e6
let idd = -i(vdd)*1e6
* ratio errors in %: the 1:1 pairs and the 1:2 outputs
let e11n = (in1b/in1a - 1)*100
let e12n = (in2/(2*in1a) - 1)*100
let e11p = (ip1b/ip1a - 1)*100
let e12p = (ip2/(2*ip1a) - 1)*100
let err = abs(e11n)
if abs(e12n) > err
  let err = abs(e12n)
end
if abs(e11p) > err
  let err = abs(e11p)
end
if abs(e12p) > err
  let err = abs(e12p)
end
let dev = abs(in1a - 5)/5*100
echo "iref_ua $&in1a" > results.txt
echo "iref_dev_pct $&dev" >> results.txt
echo "in1b_ua $&in1b" >> results.txt
echo "in2_ua $&in2" >> results.txt
echo "ip1a_ua $&ip1a" >> results.txt
echo "ip1b_ua $&ip1b" >> results.txt
echo "ip2_ua $&ip2" >> results.txt
echo "idd_ua $&idd" >> results.txt
echo "e11n_pct $&e11n" >> results.txt
echo "e12n_pct $&e12n" >> results.txt
echo "e11p_pct $&e11p" >> results.txt
echo "e12p_pct $&e12p" >> results.txt
echo "ratio_err_pct $&err" >> results.txt
* 2) the cross-check's stimulus (xcheck ratio). At equal voltages the four
*    ratio errors sit at the simulator's floor: the 1e-12 S runbench puts from
*    every node to ground (rshunt) adds 1.65 pA to each output's current, once
*    to IN2 and twice to 2 x IN1A: -1.7e-5 % on D/(2B) at tt, 0 on the 1:1
*    pairs; no second method can reproduce that (xcheck.tcl's ratio pair holds
*    the row's figure under 1e-4 % wherever it compares). With the outputs
*    moved apart, the channel-length modulation the row's limit is about makes
*    every ratio measurable: IN1B 0.3 V up, IN2 0.15 V down, IP1B 0.2 V down
*    (0.2 V more across it), IP2 0.1 V up; IN1A and IP1A stay at VDD/2. The
*    four ratio errors, signed, and the worst by magnitude with its sign
*    (ratioac predicts them from the output conductances)
let vm = v(vdd)/2
let vx = vm + 0.3
alter vn2 dc = $&vx
let vx = vm - 0.15
alter vn3 dc = $&vx
let vx = vm - 0.2
alter vp2 dc = $&vx
let vx = vm + 0.1
alter vp3 dc = $&vx
op
let d11n = (i(vn2)/i(vn1) - 1)*100
let d12n = (i(vn3)/(2*i(vn1)) - 1)*100
let d11p = (i(vp2)/i(vp1) - 1)*100
let d12p = (i(vp3)/(2*i(vp1)) - 1)*100
let dw = d11n
foreach d d12n d11p d12p
  if abs($d) > abs(dw)
    let dw = $d
  end
end
echo "ratio_dv_pct $&dw" >> results.txt
echo "d11n_pct $&d11n" >> results.txt
echo "d12n_pct $&d12n" >> results.txt
echo "d11p_pct $&d11p" >> results.txt
echo "d12p_pct $&d12p" >> results.txt
* back to equal voltages (meta.ctl's op reads the supply)
alter vn2 dc = $&op1.vm
alter vn3 dc = $&op1.vm
alter vp2 dc = $&op1.vm
alter vp3 dc = $&op1.vm
.include meta.ctl
.endc
.end
