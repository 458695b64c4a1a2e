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
.include meta.ctl
.endc
.end
