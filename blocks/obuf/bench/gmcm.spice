* gmcm: input-stage gm over the input common mode 0..VDD, 0.05 V grid (dc sweep).
* A bench servo holds OUT at mid-supply at every CM: INP = Vcm and
* INN = Vcm + (v(OUT) - VDD/2), so the loop closes through the amplifier and
* the output stage sits at the same bias at every point; only the input stage
* sees the CM. gm_in = gm(XMN1) + gm(XMP1): one device of each pair, both pairs
* work on the same differential signal. Load 2 kOhm || 20 pF as everywhere.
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
.control
set num_threads=1
op
let vtop = v(vdd)
* device quantities are not kept by a dc sweep unless saved first ("all" keeps
* the nodes, which meta.ctl also reads)
save all @n.x1.xmn1.nsg13_hv_nmos[gm] @n.x1.xmp1.nsg13_hv_pmos[gm]
dc vcm 0 $&vtop 0.05
let gm = @n.x1.xmn1.nsg13_hv_nmos[gm] + @n.x1.xmp1.nsg13_hv_pmos[gm]
let npt = length(gm)
* the grid holds VDD/2 at its middle index (VDD is a multiple of 0.1 V; written back as gm_vcm_mid_v)
let imid = (npt - 1)/2
let gmax = vecmax(gm)
let gmin = vecmin(gm)
let gm_mid_us = gm[imid]*1e6
let gm_min_us = gmin*1e6
let gm_max_us = gmax*1e6
let gm_spread_pct = 100*(gmax - gmin)/((gmax + gmin)/2)
* the servo must really hold OUT at mid, else the gm is read at another bias
let servo_mv = vecmax(abs(v(out) - v(mid)))*1e3
let vcm_mid = v(inp)[imid]
echo "gm_spread_pct $&gm_spread_pct" > results.txt
echo "gm_min_us $&gm_min_us" >> results.txt
echo "gm_max_us $&gm_max_us" >> results.txt
echo "gm_mid_us $&gm_mid_us" >> results.txt
echo "gm_servo_mv $&servo_mv" >> results.txt
echo "gm_vcm_mid_v $&vcm_mid" >> results.txt
.include meta.ctl
.endc
.end
