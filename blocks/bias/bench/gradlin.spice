* gradlin: second method for grad: the ratio shifts of grad.spice summed by
* hand over the finger positions, from each device's own gm/Id and curvature,
* read at the pins; no simulation of the gradient's large signal.
* Each device's leftmost finger has a probe source in series with its gate
* (VPR<array><device>, gradient.tcl: the device the layout check found by its
* drain); it is moved +-10 mV from the operating point with no gradient, and
* the device's output pin gives that finger's gm/Id = dI/dv / I_f and its
* curvature k = d2I/dv2 / I_f by central differences (I_f: the output's current
* over the device's finger count nf_<dev>). A finger k of a device at x_k sees a
* gate offset v_k, so the device moves by
*   dI/I = -gm/Id <v_k> + k/2 <v_k^2> + ...
* (<>: the mean over its fingers). A ratio moves by the difference of its two
* devices (the diode is common to both and drops out), signed, in %:
*   r11 = IN1B/IN1A = C/B, r12 = IN2/(2 IN1A) = D/(2 B), NMOS and PMOS.
* 1) grad_err_pct, the row's figure: the linear gradient 0.05 mV/um.
*    First order: every finger's gate source carries it as its AC magnitude
*    (gac) at 1 Hz, linear at the operating point (a common centroid gives ~0:
*    each device's <x_k - xc> is 0). Second order, which the centroid leaves:
*    k/2 (0.05 mV/um)^2 <(x_k - xc)^2>, the mean from gradient.tcl (q2_<dev>).
*    The sum of the two; the worst by magnitude (as grad's).
* 2) gradq_pct, the pair grad's figure: grad's quadratic profile gq (x - xc)^2
*    (gq = 0.002 mV/um^2), first order: -gm/Id gq <(x_k - xc)^2>; signed, the
*    worst by magnitude with its sign.
* Only the pins, the gradient view's own sources and the parameters gradient.tcl
* wrote: it runs on the extracted gradient views as on the schematic's.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
* each output named by its device: B (IN1A), C (IN1B), D (IN2)
VNB n1 0 {vdd/2}
VNC n2 0 {vdd/2}
VND n3 0 {vdd/2}
VPB p1 0 {vdd/2}
VPC p2 0 {vdd/2}
VPD p3 0 {vdd/2}
X1 vdd 0 n1 n2 n3 p1 p2 p3 bias
* the second moments of the positions and the finger counts (gradient.tcl), as
* voltages for .control
VQNB qnb 0 {q2_NB}
VQNC qnc 0 {q2_NC}
VQND qnd 0 {q2_ND}
VQPB qpb 0 {q2_PB}
VQPC qpc 0 {q2_PC}
VQPD qpd 0 {q2_PD}
VFNB fnb 0 {nf_NB}
VFNC fnc 0 {nf_NC}
VFND fnd 0 {nf_ND}
VFPB fpb 0 {nf_PB}
VFPC fpc 0 {nf_PC}
VFPD fpd 0 {nf_PD}
.control
set num_threads=1
* every figure in the const plot (each analysis opens a plot of its own)
setplot const
let dl = 0.01
let gv = 0.05e-3
let qg = 0.002e-3
foreach d nb nc nd pb pc pd
  let q$d = 0
  let i$d = 0
  let f$d = 0
  let u$d = 0
  let w$d = 0
  let s$d = 0
end
* 1) first order: the linear gradient as AC magnitudes
alterparam gac=0.05
reset
op
foreach d nb nc nd pb pc pd
  let const.q$d = v(q$d)
  let const.i$d = i(v$d)
  let const.f$d = i(v$d)/v(f$d)
end
ac lin 1 1 1
foreach d nb nc nd pb pc pd
  let const.s$d = real(i(v$d))/const.i$d
end
alterparam gac=0
reset
* 2) each device's probe finger moved +-dl: gm/Id and curvature
foreach d nb nc nd pb pc pd
  alter @v.x1.vpr$d[dc] = 0.01
  op
  let const.u$d = i(v$d)
  alter @v.x1.vpr$d[dc] = -0.01
  op
  let const.w$d = i(v$d)
  alter @v.x1.vpr$d[dc] = 0
end
setplot const
foreach d nb nc nd pb pc pd
  let m$d = abs(u$d - w$d)/(2*dl)/abs(f$d)
  let k$d = (u$d + w$d - 2*i$d)/dl^2/f$d
end
* the linear gradient: first order (AC) plus the second-order hand sum
let g11n = (snc - snb)*100 + gv^2/2*(knc*qnc - knb*qnb)*100
let g12n = (snd - snb)*100 + gv^2/2*(knd*qnd - knb*qnb)*100
let g11p = (spc - spb)*100 + gv^2/2*(kpc*qpc - kpb*qpb)*100
let g12p = (spd - spb)*100 + gv^2/2*(kpd*qpd - kpb*qpb)*100
let err = abs(g11n)
foreach g g12n g11p g12p
  if abs($g) > err
    let err = abs($g)
  end
end
* the quadratic profile: first order
let q11n = -qg*(mnc*qnc - mnb*qnb)*100
let q12n = -qg*(mnd*qnd - mnb*qnb)*100
let q11p = -qg*(mpc*qpc - mpb*qpb)*100
let q12p = -qg*(mpd*qpd - mpb*qpb)*100
let qw = q11n
foreach q q12n q11p q12p
  if abs($q) > abs(qw)
    let qw = $q
  end
end
echo "grad_err_pct $&err" > results.txt
echo "g11n_pct $&g11n" >> results.txt
echo "g12n_pct $&g12n" >> results.txt
echo "g11p_pct $&g11p" >> results.txt
echo "g12p_pct $&g12p" >> results.txt
echo "gradq_pct $&qw" >> results.txt
echo "q11n_pct $&q11n" >> results.txt
echo "q12n_pct $&q12n" >> results.txt
echo "q11p_pct $&q11p" >> results.txt
echo "q12p_pct $&q12p" >> results.txt
* each output device's finger: gm/Id (1/V) and curvature (1/V^2)
echo "gm_id_nb $&mnb" >> results.txt
echo "k_nb $&knb" >> results.txt
echo "gm_id_nc $&mnc" >> results.txt
echo "k_nc $&knc" >> results.txt
echo "gm_id_nd $&mnd" >> results.txt
echo "k_nd $&knd" >> results.txt
echo "gm_id_pb $&mpb" >> results.txt
echo "k_pb $&kpb" >> results.txt
echo "gm_id_pc $&mpc" >> results.txt
echo "k_pc $&kpc" >> results.txt
echo "gm_id_pd $&mpd" >> results.txt
echo "k_pd $&kpd" >> results.txt
.include meta.ctl
.endc
.end
