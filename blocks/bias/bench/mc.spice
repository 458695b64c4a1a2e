* mc: the mirror ratios under local mismatch (the kit's *_mismatch sections:
* every device, every finger of the bank its own draw), fixed seed, 50 draws.
* Outputs held at VDD/2 as in op. Sigma of each ratio error in %: r11 = B/C
* (the 1:1 pair), r12 = D/(2 B) (the 1:2 output), NMOS and PMOS; the worst.
* (50 draws: a sample sigma spreads 1/sqrt(2 x 49) = 10 %.)
.include corner_mm.inc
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
setseed 17
let n = 50
setplot const
let e11n = vector(n)
let e12n = vector(n)
let e11p = vector(n)
let e12p = vector(n)
let iref = vector(n)
let i = 0
* the deck as loaded drew its values before setseed ran: redraw every time
dowhile i < n
  mc_source
  op
  let const.e11n[i] = (i(vn2)/i(vn1) - 1)*100
  let const.e12n[i] = (i(vn3)/(2*i(vn1)) - 1)*100
  let const.e11p[i] = (i(vp2)/i(vp1) - 1)*100
  let const.e12p[i] = (i(vp3)/(2*i(vp1)) - 1)*100
  let const.iref[i] = -i(vn1)*1e6
  setplot const
  destroy all
  let i = i + 1
end
let s11n = stddev(e11n)
let s12n = stddev(e12n)
let s11p = stddev(e11p)
let s12p = stddev(e12p)
let sig = s11n
if s12n > sig
  let sig = s12n
end
if s11p > sig
  let sig = s11p
end
if s12p > sig
  let sig = s12p
end
let siref = stddev(iref)/mean(iref)*100
echo "sigma_pct $&sig" > results.txt
echo "s11n_pct $&s11n" >> results.txt
echo "s12n_pct $&s12n" >> results.txt
echo "s11p_pct $&s11p" >> results.txt
echo "s12p_pct $&s12p" >> results.txt
echo "iref_sigma_pct $&siref" >> results.txt
echo "mc_runs $&n" >> results.txt
* mismatch really on (a kit with mm_ok = 0 gives identical draws): a sigma
* under 0.001 % fails a measurement on purpose
if sig < 1e-3
  meas op mismatch_off when v(n1)=-100
end
.include meta.ctl
.endc
.end
