* pelgrom: input offset sigma of the unity-gain buffer (input and load at VDD/2)
* from Pelgrom's law with the kit's mismatch coefficients and the op's gm and id
* of each device whose mismatch reaches the input at first order. Second method
* for mc.vos_sigma_mv (which redraws the kit's *_mismatch sections).
*
* The kit (sg13g2_moshv_mod_mismatch.lib) draws per instance, once for the whole
* device (ng only splits the total width into fingers and does not enter; m does):
*   delvto  sigma = k_vt / sqrt(W L m)     (W total, W L in um^2)
*   factuo  sigma = k_u  / sqrt(W L m)     (mobility factor: dI/I = dfactuo)
*   W, L    sigma = 3 nm each, absolute    (not area-scaled: at L = 1..3 um the
*           L draw is the largest current-factor term; in the PMOS it also moves
*           Vt, so dI/dL is taken from two copies of the device, L and L + 30 nm,
*           at the op's bias; dW enters as I dW/W)
* Folded summing stage: at each output branch the currents of the pair device,
* the top-mirror device (XMP7/8) and the sink (XMN7/8) add into one cascode, so
* a current error dI there reads dI/gm_in at the input, gm_in = gm(XMP1) + gm(XMN1)
* (both pairs carry the differential signal at VDD/2). Per device pair (two
* independent draws):
*   s_i^2 = 2 [ (gm_i sVt_i)^2 + id_i^2 (sU_i^2 + (sW/W)^2) + (dI/dL_i sL)^2 ] / gm_in^2
* Left out (each below 1 % of the sum at tt, seen by perturbing every device's
* delvto by 1 mV in an op): cascodes XMP9/10, XMN9/10 (their current error is
* divided by gm ro of the device under them), the floating class-AB and
* source devices (they pass the branch current on; the branch balance does
* not see them), tails, switch, bias and output stage (common mode, or divided
* by the summing-stage gain).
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
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 {vdd/2}
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
* copies for dI/dL: as drawn (a) and 30 nm longer (b), source at 0, gate and
* bulk shared, each drain on its own source (PMOS biased with negative V);
* W, L, ng (nf), m are set from the buffer's device at run time (alter)
XP1A p1da p1g 0 p1b sg13_hv_pmos w=10u l=1u ng=1 m=1
XP1B p1db p1g 0 p1b sg13_hv_pmos w=10u l=1u ng=1 m=1
VGP1 p1g 0 -1
VBP1 p1b 0 0
VDP1A p1da 0 -1
VDP1B p1db 0 -1
XN1A n1da n1g 0 n1b sg13_hv_nmos w=10u l=1u ng=1 m=1
XN1B n1db n1g 0 n1b sg13_hv_nmos w=10u l=1u ng=1 m=1
VGN1 n1g 0 1
VBN1 n1b 0 0
VDN1A n1da 0 1
VDN1B n1db 0 1
XP7A p7da p7g 0 p7b sg13_hv_pmos w=10u l=1u ng=1 m=1
XP7B p7db p7g 0 p7b sg13_hv_pmos w=10u l=1u ng=1 m=1
VGP7 p7g 0 -1
VBP7 p7b 0 0
VDP7A p7da 0 -1
VDP7B p7db 0 -1
XN7A n7da n7g 0 n7b sg13_hv_nmos w=10u l=1u ng=1 m=1
XN7B n7db n7g 0 n7b sg13_hv_nmos w=10u l=1u ng=1 m=1
VGN7 n7g 0 1
VBN7 n7b 0 0
VDN7A n7da 0 1
VDN7B n7db 0 1
.control
set num_threads=1
op
* PSP reports vgs, vds, vsb of a PMOS sign-flipped (as for an NMOS): a PMOS
* copy gets -vgs, -vds and +vsb on its bulk; an NMOS copy +vgs, +vds, -vsb
* sizes first (the netlist's sizes are the buffer's, whatever size.tcl chose)
let b = @n.x1.xmp1.nsg13_hv_pmos[w]
alter @n.xp1a.nsg13_hv_pmos[w] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[l]
alter @n.xp1a.nsg13_hv_pmos[l] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[nf]
alter @n.xp1a.nsg13_hv_pmos[nf] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[mult]
alter @n.xp1a.nsg13_hv_pmos[mult] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[w]
alter @n.xp1b.nsg13_hv_pmos[w] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[l] + 30n
alter @n.xp1b.nsg13_hv_pmos[l] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[nf]
alter @n.xp1b.nsg13_hv_pmos[nf] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[mult]
alter @n.xp1b.nsg13_hv_pmos[mult] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[w]
alter @n.xn1a.nsg13_hv_nmos[w] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[l]
alter @n.xn1a.nsg13_hv_nmos[l] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[nf]
alter @n.xn1a.nsg13_hv_nmos[nf] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[mult]
alter @n.xn1a.nsg13_hv_nmos[mult] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[w]
alter @n.xn1b.nsg13_hv_nmos[w] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[l] + 30n
alter @n.xn1b.nsg13_hv_nmos[l] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[nf]
alter @n.xn1b.nsg13_hv_nmos[nf] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[mult]
alter @n.xn1b.nsg13_hv_nmos[mult] = $&b
let b = @n.x1.xmp7.nsg13_hv_pmos[w]
alter @n.xp7a.nsg13_hv_pmos[w] = $&b
let b = @n.x1.xmp7.nsg13_hv_pmos[l]
alter @n.xp7a.nsg13_hv_pmos[l] = $&b
let b = @n.x1.xmp7.nsg13_hv_pmos[nf]
alter @n.xp7a.nsg13_hv_pmos[nf] = $&b
let b = @n.x1.xmp7.nsg13_hv_pmos[mult]
alter @n.xp7a.nsg13_hv_pmos[mult] = $&b
let b = @n.x1.xmp7.nsg13_hv_pmos[w]
alter @n.xp7b.nsg13_hv_pmos[w] = $&b
let b = @n.x1.xmp7.nsg13_hv_pmos[l] + 30n
alter @n.xp7b.nsg13_hv_pmos[l] = $&b
let b = @n.x1.xmp7.nsg13_hv_pmos[nf]
alter @n.xp7b.nsg13_hv_pmos[nf] = $&b
let b = @n.x1.xmp7.nsg13_hv_pmos[mult]
alter @n.xp7b.nsg13_hv_pmos[mult] = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[w]
alter @n.xn7a.nsg13_hv_nmos[w] = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[l]
alter @n.xn7a.nsg13_hv_nmos[l] = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[nf]
alter @n.xn7a.nsg13_hv_nmos[nf] = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[mult]
alter @n.xn7a.nsg13_hv_nmos[mult] = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[w]
alter @n.xn7b.nsg13_hv_nmos[w] = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[l] + 30n
alter @n.xn7b.nsg13_hv_nmos[l] = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[nf]
alter @n.xn7b.nsg13_hv_nmos[nf] = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[mult]
alter @n.xn7b.nsg13_hv_nmos[mult] = $&b
let b = -@n.x1.xmp1.nsg13_hv_pmos[vgs]
alter vgp1 dc = $&b
let b = -@n.x1.xmp1.nsg13_hv_pmos[vds]
alter vdp1a dc = $&b
alter vdp1b dc = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[vsb]
alter vbp1 dc = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[vgs]
alter vgn1 dc = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[vds]
alter vdn1a dc = $&b
alter vdn1b dc = $&b
let b = -@n.x1.xmn1.nsg13_hv_nmos[vsb]
alter vbn1 dc = $&b
let b = -@n.x1.xmp7.nsg13_hv_pmos[vgs]
alter vgp7 dc = $&b
let b = -@n.x1.xmp7.nsg13_hv_pmos[vds]
alter vdp7a dc = $&b
alter vdp7b dc = $&b
let b = @n.x1.xmp7.nsg13_hv_pmos[vsb]
alter vbp7 dc = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[vgs]
alter vgn7 dc = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[vds]
alter vdn7a dc = $&b
alter vdn7b dc = $&b
let b = -@n.x1.xmn7.nsg13_hv_nmos[vsb]
alter vbn7 dc = $&b
op
let gmin = @n.x1.xmp1.nsg13_hv_pmos[gm] + @n.x1.xmn1.nsg13_hv_nmos[gm]
* one block per device: gm, id, W, L, m from the instance, the kit's k per type,
* dI/dL from the copies (the as-drawn copy must carry the buffer's current)
* XMP1 (PMOS pair)
let gm = @n.x1.xmp1.nsg13_hv_pmos[gm]
let id = abs(@n.x1.xmp1.nsg13_hv_pmos[ids])
let w = @n.x1.xmp1.nsg13_hv_pmos[w]
let l = @n.x1.xmp1.nsg13_hv_pmos[l]
let a = w*l*@n.x1.xmp1.nsg13_hv_pmos[mult]*1e12
let didl = (abs(i(vdp1b)) - abs(i(vdp1a)))/30n
let e1 = abs(abs(i(vdp1a))/id - 1)
let sp1_vt = sqrt(2)*gm*v(kvtp)/sqrt(a)/gmin*1e3
let sp1_b = sqrt(2)*sqrt(id^2*(v(kup)^2/a + (v(kwp)/w)^2) + (didl*v(klp))^2)/gmin*1e3
* XMN1 (NMOS pair)
let gm = @n.x1.xmn1.nsg13_hv_nmos[gm]
let id = abs(@n.x1.xmn1.nsg13_hv_nmos[ids])
let w = @n.x1.xmn1.nsg13_hv_nmos[w]
let l = @n.x1.xmn1.nsg13_hv_nmos[l]
let a = w*l*@n.x1.xmn1.nsg13_hv_nmos[mult]*1e12
let didl = (abs(i(vdn1b)) - abs(i(vdn1a)))/30n
let e2 = abs(abs(i(vdn1a))/id - 1)
let sn1_vt = sqrt(2)*gm*v(kvtn)/sqrt(a)/gmin*1e3
let sn1_b = sqrt(2)*sqrt(id^2*(v(kun)^2/a + (v(kwn)/w)^2) + (didl*v(kln))^2)/gmin*1e3
* XMP7 (top mirror)
let gm = @n.x1.xmp7.nsg13_hv_pmos[gm]
let id = abs(@n.x1.xmp7.nsg13_hv_pmos[ids])
let w = @n.x1.xmp7.nsg13_hv_pmos[w]
let l = @n.x1.xmp7.nsg13_hv_pmos[l]
let a = w*l*@n.x1.xmp7.nsg13_hv_pmos[mult]*1e12
let didl = (abs(i(vdp7b)) - abs(i(vdp7a)))/30n
let e3 = abs(abs(i(vdp7a))/id - 1)
let sp7_vt = sqrt(2)*gm*v(kvtp)/sqrt(a)/gmin*1e3
let sp7_b = sqrt(2)*sqrt(id^2*(v(kup)^2/a + (v(kwp)/w)^2) + (didl*v(klp))^2)/gmin*1e3
* XMN7 (sink)
let gm = @n.x1.xmn7.nsg13_hv_nmos[gm]
let id = abs(@n.x1.xmn7.nsg13_hv_nmos[ids])
let w = @n.x1.xmn7.nsg13_hv_nmos[w]
let l = @n.x1.xmn7.nsg13_hv_nmos[l]
let a = w*l*@n.x1.xmn7.nsg13_hv_nmos[mult]*1e12
let didl = (abs(i(vdn7b)) - abs(i(vdn7a)))/30n
let e4 = abs(abs(i(vdn7a))/id - 1)
let sn7_vt = sqrt(2)*gm*v(kvtn)/sqrt(a)/gmin*1e3
let sn7_b = sqrt(2)*sqrt(id^2*(v(kun)^2/a + (v(kwn)/w)^2) + (didl*v(kln))^2)/gmin*1e3
let vos_sigma_mv = sqrt(sp1_vt^2 + sp1_b^2 + sn1_vt^2 + sn1_b^2 + sp7_vt^2 + sp7_b^2 + sn7_vt^2 + sn7_b^2)
let gm_in_us = gmin*1e6
let eworst = 100*max(max(e1, e2), max(e3, e4))
echo "vos_sigma_mv $&vos_sigma_mv" > results.txt
echo "vos_pairp_vt_mv $&sp1_vt" >> results.txt
echo "vos_pairp_beta_mv $&sp1_b" >> results.txt
echo "vos_pairn_vt_mv $&sn1_vt" >> results.txt
echo "vos_pairn_beta_mv $&sn1_b" >> results.txt
echo "vos_mirror_vt_mv $&sp7_vt" >> results.txt
echo "vos_mirror_beta_mv $&sp7_b" >> results.txt
echo "vos_sink_vt_mv $&sn7_vt" >> results.txt
echo "vos_sink_beta_mv $&sn7_b" >> results.txt
echo "gm_in_us $&gm_in_us" >> results.txt
echo "id_copy_worst_err_pct $&eworst" >> results.txt
* a copy that does not carry the buffer's current (a changed netlist size)
* fails a measurement on purpose
if eworst > 1
  meas op copy_bias_off when v(vdd)=-100
end
.include meta.ctl
.endc
.end
