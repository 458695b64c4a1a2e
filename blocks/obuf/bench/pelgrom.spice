* pelgrom: input offset sigma of the unity-gain buffer from Pelgrom with the
* kit's mismatch coefficients (sg13g2_moshv_mismatch.lib, per device:
* sigma(delvto) = k_vt/sqrt(W L m), sigma(factuo) = k_u/sqrt(W L m), W L in um^2)
* and gm, id of the pair (XMP1) and load (XMN3) at the nominal operating point:
*   s^2 = 2 [ sVtp^2 + (gmn/gmp)^2 sVtn^2 + (Id/gmp)^2 (sBp^2 + sBn^2) ]
* Second stage, tail, bias and the dW/dL terms are neglected (divided by the
* first-stage gain, common mode, or ~0.3 % of beta at L = 1 um).
.include corner.inc
.include dut.inc
.include meta.inc
* the kit's mismatch coefficients, read by the simulator from the kit's own file
* (only the *_mismatch sections load it; here it brings .param lines and no device)
.include sg13g2_moshv_mismatch.lib
VKVTP kvtp 0 {sg13g2_hv_pmos_delvto_mm}
VKUP  kup  0 {sg13g2_hv_pmos_factuo_mm}
VKVTN kvtn 0 {sg13g2_hv_nmos_delvto_mm}
VKUN  kun  0 {sg13g2_hv_nmos_factuo_mm}
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 {vdd/2}
X1 vdd 0 inp out out obuf
RL out mid 2k
.control
set num_threads=1
op
let gmp = @n.x1.xmp1.nsg13_hv_pmos[gm]
let idp = @n.x1.xmp1.nsg13_hv_pmos[ids]
let gmn = @n.x1.xmn3.nsg13_hv_nmos[gm]
* area W*L*m in um^2 from the instances (w is the total width)
let ap = @n.x1.xmp1.nsg13_hv_pmos[w]*@n.x1.xmp1.nsg13_hv_pmos[l]*@n.x1.xmp1.nsg13_hv_pmos[mult]*1e12
let an = @n.x1.xmn3.nsg13_hv_nmos[w]*@n.x1.xmn3.nsg13_hv_nmos[l]*@n.x1.xmn3.nsg13_hv_nmos[mult]*1e12
* kit coefficients (V um, 1 um): *_delvto_mm, *_factuo_mm
let svtp = v(kvtp)/sqrt(ap)
let sbp = v(kup)/sqrt(ap)
let svtn = v(kvtn)/sqrt(an)
let sbn = v(kun)/sqrt(an)
let vov = idp/gmp
let vtp_mv = sqrt(2)*svtp*1e3
let vtn_mv = sqrt(2)*svtn*gmn/gmp*1e3
let beta_mv = sqrt(2)*vov*sqrt(sbp^2 + sbn^2)*1e3
let vos_sigma_mv = sqrt(vtp_mv^2 + vtn_mv^2 + beta_mv^2)
echo "vos_sigma_mv $&vos_sigma_mv" > results.txt
echo "vos_pair_vt_mv $&vtp_mv" >> results.txt
echo "vos_load_vt_mv $&vtn_mv" >> results.txt
echo "vos_beta_mv $&beta_mv" >> results.txt
.include meta.ctl
.endc
.end
