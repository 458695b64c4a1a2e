* noisesum: input-referred noise at 1 kHz of the unity-gain buffer (input and
* load at VDD/2) as a hand sum over the devices whose drain noise reaches the
* summing nodes at first order: the PMOS pair (XMP1), the NMOS pair (XMN1), the
* top mirror (XMP7) and the sinks (XMN7), each twice (one per branch):
*   en^2 = 2 (Sid,p1 + Sid,n1 + Sid,p7 + Sid,n7) / gm_in^2,  gm_in = gm(XMP1) + gm(XMN1)
* (every one of these currents enters a folding node beside the pair's signal
* current, so it reads 1/gm_in at the input). Second method for noise.en_nv.
* Each device is copied standalone (W, L, ng, m altered to the buffer device's
* own at run time; same model and corner), biased at
* the Vgs, Vds, Vbs the buffer's op gives it, and .noise returns its drain
* current noise (thermal + flicker) as the voltage of a 1-ohm CCVS reading the
* drain current. A copy whose current misses the buffer's device by more than
* 1 % (bias or size not copied) fails a measurement on purpose.
* Left out, and why small: the cascodes XMP9/10, XMN9/10 (their noise current
* is divided by 1 + gm ro of the device under them, ~70 here); the tails,
* switch, bias and cascode-gate lines (common mode to both branches); the
* floating class-AB and source devices (their current passes from one
* high-impedance node to the other of the same branch and moves both output
* gates the same way); the output stage and Miller resistors (divided by the
* summing-stage gain). In the buffer's .noise these all sum to < 0.1 % of the
* power at tt.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 {vdd/2}
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
* standalone copies, source at 0 (PMOS biased with negative gate and drain);
* W, L, ng (nf) and m are set from the buffer's device at run time (alter)
XP1 p1d p1g 0 p1b sg13_hv_pmos w=10u l=1u ng=1 m=1
VGP1 p1g 0 dc -1 ac 1
VDP1 p1d 0 dc -1
VBP1 p1b 0 dc 0
HP1 p1n 0 VDP1 1
XN1 n1d n1g 0 n1b sg13_hv_nmos w=10u l=1u ng=1 m=1
VGN1 n1g 0 dc 1 ac 1
VDN1 n1d 0 dc 1
VBN1 n1b 0 dc 0
HN1 n1n 0 VDN1 1
XP7 p7d p7g 0 p7b sg13_hv_pmos w=10u l=1u ng=1 m=1
VGP7 p7g 0 dc -1 ac 1
VDP7 p7d 0 dc -1
VBP7 p7b 0 dc 0
HP7 p7n 0 VDP7 1
XN7 n7d n7g 0 n7b sg13_hv_nmos w=10u l=1u ng=1 m=1
VGN7 n7g 0 dc 1 ac 1
VDN7 n7d 0 dc 1
VBN7 n7b 0 dc 0
HN7 n7n 0 VDN7 1
.control
set num_threads=1
op
* PSP reports vgs, vds, vsb of a PMOS sign-flipped (as for an NMOS): a PMOS
* copy gets -vgs, -vds and +vsb on its bulk; an NMOS copy +vgs, +vds, -vsb
let gmin = @n.x1.xmp1.nsg13_hv_pmos[gm] + @n.x1.xmn1.nsg13_hv_nmos[gm]
let ip1 = abs(@n.x1.xmp1.nsg13_hv_pmos[ids])
let in1 = abs(@n.x1.xmn1.nsg13_hv_nmos[ids])
let ip7 = abs(@n.x1.xmp7.nsg13_hv_pmos[ids])
let in7 = abs(@n.x1.xmn7.nsg13_hv_nmos[ids])
* sizes first (the netlist's sizes are the buffer's, whatever size.tcl chose)
let b = @n.x1.xmp1.nsg13_hv_pmos[w]
alter @n.xp1.nsg13_hv_pmos[w] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[l]
alter @n.xp1.nsg13_hv_pmos[l] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[nf]
alter @n.xp1.nsg13_hv_pmos[nf] = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[mult]
alter @n.xp1.nsg13_hv_pmos[mult] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[w]
alter @n.xn1.nsg13_hv_nmos[w] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[l]
alter @n.xn1.nsg13_hv_nmos[l] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[nf]
alter @n.xn1.nsg13_hv_nmos[nf] = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[mult]
alter @n.xn1.nsg13_hv_nmos[mult] = $&b
let b = @n.x1.xmp7.nsg13_hv_pmos[w]
alter @n.xp7.nsg13_hv_pmos[w] = $&b
let b = @n.x1.xmp7.nsg13_hv_pmos[l]
alter @n.xp7.nsg13_hv_pmos[l] = $&b
let b = @n.x1.xmp7.nsg13_hv_pmos[nf]
alter @n.xp7.nsg13_hv_pmos[nf] = $&b
let b = @n.x1.xmp7.nsg13_hv_pmos[mult]
alter @n.xp7.nsg13_hv_pmos[mult] = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[w]
alter @n.xn7.nsg13_hv_nmos[w] = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[l]
alter @n.xn7.nsg13_hv_nmos[l] = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[nf]
alter @n.xn7.nsg13_hv_nmos[nf] = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[mult]
alter @n.xn7.nsg13_hv_nmos[mult] = $&b
let b = -@n.x1.xmp1.nsg13_hv_pmos[vgs]
alter vgp1 dc = $&b
let b = -@n.x1.xmp1.nsg13_hv_pmos[vds]
alter vdp1 dc = $&b
let b = @n.x1.xmp1.nsg13_hv_pmos[vsb]
alter vbp1 dc = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[vgs]
alter vgn1 dc = $&b
let b = @n.x1.xmn1.nsg13_hv_nmos[vds]
alter vdn1 dc = $&b
let b = -@n.x1.xmn1.nsg13_hv_nmos[vsb]
alter vbn1 dc = $&b
let b = -@n.x1.xmp7.nsg13_hv_pmos[vgs]
alter vgp7 dc = $&b
let b = -@n.x1.xmp7.nsg13_hv_pmos[vds]
alter vdp7 dc = $&b
let b = @n.x1.xmp7.nsg13_hv_pmos[vsb]
alter vbp7 dc = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[vgs]
alter vgn7 dc = $&b
let b = @n.x1.xmn7.nsg13_hv_nmos[vds]
alter vdn7 dc = $&b
let b = -@n.x1.xmn7.nsg13_hv_nmos[vsb]
alter vbn7 dc = $&b
* one frequency point each (meas does not work on noise plots); the input
* source named is only the reference, the output is the drain current noise
noise v(p1n) vgp1 lin 1 1k 1k
noise v(n1n) vgn1 lin 1 1k 1k
noise v(p7n) vgp7 lin 1 1k 1k
noise v(n7n) vgn7 lin 1 1k 1k
op
* the copies must carry the buffer's currents (a wrong bias or size shows here)
let ep1 = 100*(abs(i(vdp1))/op1.ip1 - 1)
let en1 = 100*(abs(i(vdn1))/op1.in1 - 1)
let ep7 = 100*(abs(i(vdp7))/op1.ip7 - 1)
let en7 = 100*(abs(i(vdn7))/op1.in7 - 1)
let eworst = max(max(abs(ep1), abs(en1)), max(abs(ep7), abs(en7)))
let sp1 = noise1.onoise_spectrum^2
let sn1 = noise2.onoise_spectrum^2
let sp7 = noise3.onoise_spectrum^2
let sn7 = noise4.onoise_spectrum^2
let gmin = op1.gmin
let en_nv = sqrt(2*(sp1 + sn1 + sp7 + sn7))/gmin*1e9
let ep_nv = sqrt(2*sp1)/gmin*1e9
let enn_nv = sqrt(2*sn1)/gmin*1e9
let em_nv = sqrt(2*sp7)/gmin*1e9
let es_nv = sqrt(2*sn7)/gmin*1e9
echo "en_nv $&en_nv" > results.txt
echo "en_pairp_nv $&ep_nv" >> results.txt
echo "en_pairn_nv $&enn_nv" >> results.txt
echo "en_mirror_nv $&em_nv" >> results.txt
echo "en_sink_nv $&es_nv" >> results.txt
echo "id_copy_worst_err_pct $&eworst" >> results.txt
if eworst > 1
  meas op copy_bias_off when v(vdd)=-100
end
.include meta.ctl
.endc
.end
