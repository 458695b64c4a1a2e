* pelgrom: second method for mc.sigma_pct: the mirror ratios' sigma from
* Pelgrom's law with the kit's mismatch coefficients and the gm/Id of the
* bank's output fingers at the operating point (no random draw). Per finger
* (W, L: one finger, the kit draws every finger on its own):
*   s_f^2 = (gm/id k_vt)^2/(W L) + k_u^2/(W L) + (s_W/W)^2 + (s_L/L)^2
* (k_vt: delvto, k_u: factuo, W L in um^2; s_W = s_L = 3 nm absolute; the L
* term taken as a current-factor term, 0.08 % at L = 4 um against ~1.5 % from
* the threshold). A device of k fingers: s_f^2/k. The ratio of two outputs of
* one array: the root sum of their two devices (the diode is common to both
* and drops out). r11 = B/C: B, C 2 fingers each; r12 = D/(2 B): D 4, B 2.
* The worst of the four ratios, in %.
* gm/Id of each output from the pins and the arrays' gate nets (nd, pd: labelled
* in the layout, the same name in every view), not from device names: 1 V AC
* on VDD at 1 Hz moves the reference current and with it the gate nets; each
* NMOS output held at a fixed voltage, each PMOS output at a fixed distance
* below VDD (the same operating point, VDD/2), so only its gate moves:
* gm/Id = Re(i_out)/I_out over Re(v(nd)) (NMOS), over 1 - Re(v(pd)) (PMOS,
* source on VDD). It runs on the extracted views as on the schematic.
.include corner.inc
.include dut.inc
.include meta.inc
* the kit's mismatch coefficients, read from the kit's own file (it holds only
* .param lines; the *_mismatch sections include it)
.include sg13g2_moshv_mismatch.lib
VKVTP kvtp 0 {sg13g2_hv_pmos_delvto_mm}
VKUP  kup  0 {sg13g2_hv_pmos_factuo_mm}
VKWP  kwp  0 {sg13g2_hv_pmos_dw_mm}
VKLP  klp  0 {sg13g2_hv_pmos_dl_mm}
VKVTN kvtn 0 {sg13g2_hv_nmos_delvto_mm}
VKUN  kun  0 {sg13g2_hv_nmos_factuo_mm}
VKWN  kwn  0 {sg13g2_hv_nmos_dw_mm}
VKLN  kln  0 {sg13g2_hv_nmos_dl_mm}
VDD vdd 0 dc {vdd} ac 1
VN1 n1 0 {vdd/2}
VN2 n2 0 {vdd/2}
VN3 n3 0 {vdd/2}
VP1 p1 vdd {-vdd/2}
VP2 p2 vdd {-vdd/2}
VP3 p3 vdd {-vdd/2}
X1 vdd 0 n1 n2 n3 p1 p2 p3 bias
.control
set num_threads=1
op
let i1 = i(vn1)
let i2 = i(vn2)
let i3 = i(vn3)
let j1 = i(vp1)
let j2 = i(vp2)
let j3 = i(vp3)
ac lin 1 1 1
* gm/Id of each output (B: IN1A, C: IN1B, D: IN2; every finger of a device at
* the same bias): its relative AC current over its gate's AC drive
let vgn = real(v(x1.nd))
let vgp = 1 - real(v(x1.pd))
let gb = real(i(vn1))/op1.i1/vgn
let gc = real(i(vn2))/op1.i2/vgn
let gd = real(i(vn3))/op1.i3/vgn
let hb = real(i(vp1))/op1.j1/vgp
let hc = real(i(vp2))/op1.j2/vgp
let hd = real(i(vp3))/op1.j3/vgp
* back to the operating point's plot (the coefficients' sources are DC)
setplot op1
foreach g gb gc gd hb hc hd
  let $g = ac1.$g
end
* finger sizes (um), as in the netlist: NMOS 2/4, PMOS 4/4
let wn = 2
let ln = 4
let wp = 4
let lp = 4
* per-finger variance of dI/I (dimensionless)
let geon = v(kun)^2/(wn*ln) + (v(kwn)*1e6/wn)^2 + (v(kln)*1e6/ln)^2
let geop = v(kup)^2/(wp*lp) + (v(kwp)*1e6/wp)^2 + (v(klp)*1e6/lp)^2
let fnb = (gb*v(kvtn))^2/(wn*ln) + geon
let fnc = (gc*v(kvtn))^2/(wn*ln) + geon
let fnd = (gd*v(kvtn))^2/(wn*ln) + geon
let fpb = (hb*v(kvtp))^2/(wp*lp) + geop
let fpc = (hc*v(kvtp))^2/(wp*lp) + geop
let fpd = (hd*v(kvtp))^2/(wp*lp) + geop
* devices: B, C two fingers, D four
let s11n = sqrt(fnb/2 + fnc/2)*100
let s12n = sqrt(fnd/4 + fnb/2)*100
let s11p = sqrt(fpb/2 + fpc/2)*100
let s12p = sqrt(fpd/4 + fpb/2)*100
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
echo "sigma_pct $&sig" > results.txt
echo "s11n_pct $&s11n" >> results.txt
echo "s12n_pct $&s12n" >> results.txt
echo "s11p_pct $&s11p" >> results.txt
echo "s12p_pct $&s12p" >> results.txt
echo "gm_id_nb $&gb" >> results.txt
echo "gm_id_pb $&hb" >> results.txt
.include meta.ctl
.endc
.end
