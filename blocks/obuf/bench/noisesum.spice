* noisesum: input-referred noise at 1 kHz as a hand sum over the input pair and the
* mirror load (en^2 = 2 Sid,p/gmp^2 + 2 Sid,n/gmp^2). Each device's bias is read
* from the buffer's op; one pair and one load device are re-created standalone
* at that Vgs/Vds/Vbs and W/L, and .noise gives their drain current noise
* (thermal + flicker) through a 1-ohm CCVS. Tail, second stage and bias are left
* out: tail noise is common mode, later stages are divided by the first-stage gain.
.include corner.inc
.include dut.inc
.include meta.inc
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 {vdd/2}
X1 vdd 0 inp out out obuf
RL out mid 2k
CL out 0 20p
* standalone pair device (as XMP1), source at 0, PMOS biased with negative V
XP pd pg 0 pb sg13_hv_pmos w=40u l=1u ng=8 m=1
VGP pg 0 dc -1 ac 1
VDP pd 0 dc -1
VBP pb 0 dc 0
HP pn 0 VDP 1
* standalone load device (as XMN3)
XN nd ng 0 nb sg13_hv_nmos w=6u l=1u ng=1 m=1
VGN ng 0 dc 1 ac 1
VDN nd 0 dc 1
VBN nb 0 dc 0
HN nn 0 VDN 1
.control
set num_threads=1
op
* PSP reports a PMOS's vgs, vds, vsb sign-flipped (as for an NMOS)
let vgsp = @n.x1.xmp1.nsg13_hv_pmos[vgs]
let vdsp = @n.x1.xmp1.nsg13_hv_pmos[vds]
let vsbp = @n.x1.xmp1.nsg13_hv_pmos[vsb]
let gmp = @n.x1.xmp1.nsg13_hv_pmos[gm]
let idp = @n.x1.xmp1.nsg13_hv_pmos[ids]
let vgsn = @n.x1.xmn3.nsg13_hv_nmos[vgs]
let vdsn = @n.x1.xmn3.nsg13_hv_nmos[vds]
let vsbn = @n.x1.xmn3.nsg13_hv_nmos[vsb]
alter VGP dc = -vgsp
alter VDP dc = -vdsp
alter VBP dc = vsbp
alter VGN dc = vgsn
alter VDN dc = vdsn
alter VBN dc = -vsbn
noise v(pn) VGP lin 1 1k 1k
noise v(nn) VGN lin 1 1k 1k
setplot op1
let sidp = noise1.onoise_spectrum^2
let sidn = noise2.onoise_spectrum^2
op
* the copies must carry the pair's current (a wrong bias shows here)
let idp_copy = abs(i(VDP))
let idn_copy = abs(i(VDN))
let gmp = op1.gmp
let sidp = op1.sidp
let sidn = op1.sidn
let idp = op1.idp
let en = sqrt(2*sidp/gmp^2 + 2*sidn/gmp^2)
let en_nv = en*1e9
let enp_nv = sqrt(2*sidp)/gmp*1e9
let enn_nv = sqrt(2*sidn)/gmp*1e9
let idp_err = 100*(idp_copy/idp - 1)
let idn_err = 100*(idn_copy/idp - 1)
echo "en_nv $&en_nv" > results.txt
echo "en_pair_nv $&enp_nv" >> results.txt
echo "en_load_nv $&enn_nv" >> results.txt
echo "id_copy_pair_err_pct $&idp_err" >> results.txt
echo "id_copy_load_err_pct $&idn_err" >> results.txt
.include meta.ctl
.endc
.end
