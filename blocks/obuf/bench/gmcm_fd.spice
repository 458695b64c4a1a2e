* gmcm_fd: second method for gmcm.gm_spread_pct. gmcm reads the model's gm of
* XMP1 and XMN1 over the input common mode; here no gm is read: each pair
* device is copied twice beside the buffer (W, L, ng, m altered to the buffer
* device's own at run time; same model and corner), and
* ideal bench sources put every copy at the buffer device's own bias at every
* point of the sweep (gate INN -+ 1 mV, source, drain and bulk the device's
* nodes x1.tp/x1.fn1/VDD and x1.tn/x1.fp1/VSS), so that
*   gm = (I(Vgs + 1 mV) - I(Vgs - 1 mV)) / 2 mV      (central difference of ids)
* The sources draw nothing from the buffer. The buffer runs in its own servo
* (the same as gmcm's: INN = Vcm + v(OUT) - VDD/2, the output stage held at
* the same bias at every CM) on its own 0.05 V grid from 0 to VDD.
* gm_spread_pct = 100 (max - min)/((max + min)/2) of gm(XMP1) + gm(XMN1).
* (The AC transconductance delivered to the output gates, read at 100 kHz with
* OUT AC-grounded, is a different figure and cost 14 s a corner: on this
* netlist it spreads within 1 point of this one (ff_125_3v0 8.8 vs 7.9 %);
* with the earlier 90/1.5 um top mirror it spread 19 % against 11 % at
* fs_m40_3v0, falling ~9 % below the device gm at low CM.)
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VCM inp 0 {vdd/2}
EFB inn inp out mid 1
X1 vdd 0 inp inn out obuf
RL out mid 2k
CL out 0 20p
* XMP1 copies: gate at INN + 1 mV (a) and - 1 mV (b), source on an ideal copy
* of x1.tp (its current is the copy's drain current), drain on x1.fn1
XPA pda pga psa vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
XPB pdb pgb psb vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
EPGA pga1 0 inn 0 1
VOPA pga pga1 1m
EPGB pgb1 0 inn 0 1
VOPB pgb pgb1 -1m
EPSA psa 0 x1.tp 0 1
EPSB psb 0 x1.tp 0 1
EPDA pda 0 x1.fn1 0 1
EPDB pdb 0 x1.fn1 0 1
* XMN1 copies: gate at INN +- 1 mV, source on a copy of x1.tn, drain on x1.fp1
XNA nda nga nsa 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
XNB ndb ngb nsb 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
ENGA nga1 0 inn 0 1
VONA nga nga1 1m
ENGB ngb1 0 inn 0 1
VONB ngb ngb1 -1m
ENSA nsa 0 x1.tn 0 1
ENSB nsb 0 x1.tn 0 1
ENDA nda 0 x1.fp1 0 1
ENDB ndb 0 x1.fp1 0 1
.control
set num_threads=1
op
* sizes from the buffer's devices (whatever size.tcl chose)
let b = @n.x1.xmp1.nsg13_hv_pmos[w]
alter @n.xpa.nsg13_hv_pmos[w] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[l]
alter @n.xpa.nsg13_hv_pmos[l] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[nf]
alter @n.xpa.nsg13_hv_pmos[nf] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[mult]
alter @n.xpa.nsg13_hv_pmos[mult] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[w]
alter @n.xpb.nsg13_hv_pmos[w] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[l]
alter @n.xpb.nsg13_hv_pmos[l] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[nf]
alter @n.xpb.nsg13_hv_pmos[nf] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[mult]
alter @n.xpb.nsg13_hv_pmos[mult] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[w]
alter @n.xna.nsg13_hv_nmos[w] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[l]
alter @n.xna.nsg13_hv_nmos[l] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[nf]
alter @n.xna.nsg13_hv_nmos[nf] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[mult]
alter @n.xna.nsg13_hv_nmos[mult] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[w]
alter @n.xnb.nsg13_hv_nmos[w] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[l]
alter @n.xnb.nsg13_hv_nmos[l] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[nf]
alter @n.xnb.nsg13_hv_nmos[nf] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[mult]
alter @n.xnb.nsg13_hv_nmos[mult] = $&b
let vtop = v(vdd)
dc vcm 0 $&vtop 0.05
let npt = length(v(inp))
let imid = (npt - 1)/2
* PMOS: the copy at Vg + 1 mV carries less current; NMOS: more
let gm = (abs(i(epsb)) - abs(i(epsa)) + abs(i(ensa)) - abs(i(ensb)))/2m
let gmax = vecmax(gm)
let gmin = vecmin(gm)
let gm_spread_pct = 100*(gmax - gmin)/((gmax + gmin)/2)
let gm_min_us = gmin*1e6
let gm_max_us = gmax*1e6
let gm_mid_us = gm[imid]*1e6
echo "gm_spread_pct $&gm_spread_pct" > results.txt
echo "gm_min_us $&gm_min_us" >> results.txt
echo "gm_max_us $&gm_max_us" >> results.txt
echo "gm_mid_us $&gm_mid_us" >> results.txt
echo "gm_npt $&npt" >> results.txt
.include meta.ctl
.endc
.end
