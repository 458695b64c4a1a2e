* mc.ctl: the Monte Carlo loop and its statistics, included inside .control by
* mc.spice (50 draws: the row) and mc200.spice (200 draws: the cross-check
* mc_sigma200), after each has set its seed and n: one piece of code for both,
* so that what mc_sigma200 holds at 200 draws is what computed the row.
* Sigma of each ratio error in %: r11 = IN1B/IN1A (the 1:1 pair), r12 =
* IN2/(2 IN1A) (the 1:2 output), NMOS and PMOS; the worst.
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
