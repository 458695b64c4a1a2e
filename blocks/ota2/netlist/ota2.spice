* ota2: two-stage Miller OTA, the small form of the OPRAIL output buffer kept as a
* signed-off block of its own (the two-stage form obuf grew out of; it keeps a second, small
* layout in the physical flow).
* Two-stage Miller op amp: PMOS input pair, NMOS mirror load, NMOS common-source
* second stage with PMOS current-source load, cap_cmim Miller capacitor with an
* rppd nulling resistor. Bias from an rppd beta multiplier (constant gm) with start-up.
* Widths are total widths (w = nf * finger width); ng = number of fingers.
* Pins: VDD VSS INP INN OUT
.subckt ota2 VDD VSS INP INN OUT
* bias: beta multiplier, K = 4, Ib ~ 13 uA set by RB (28 squares of rppd)
XMB1 nbn nbn VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=1
XMB2 vbp nbn nr VSS sg13_hv_nmos w=40u l=1u ng=8 m=1
XRB nr VSS VSS rppd w=1u l=28u b=0 m=1
XMB3 nbn vbp VDD VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
XMB4 vbp vbp VDD VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
* start-up: MS1 (weak, long) pulls xs high while nbn is low; MS3 then pulls vbp
* down to start the loop; once running MS2 holds xs at VSS and MS3 is off
XMS1 xs VSS VDD VDD sg13_hv_pmos w=0.5u l=50u ng=1 m=1
XMS2 xs nbn VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
XMS3 vbp xs VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* input stage: tail = 3 x Ib; INN on the diode side so INP is non-inverting
XMP5 tail vbp VDD VDD sg13_hv_pmos w=15u l=0.5u ng=3 m=1
XMP1 d1 INN tail VDD sg13_hv_pmos w=40u l=1u ng=8 m=1
XMP2 o1 INP tail VDD sg13_hv_pmos w=40u l=1u ng=8 m=1
XMN3 d1 d1 VSS VSS sg13_hv_nmos w=6u l=1u ng=1 m=1
XMN4 o1 d1 VSS VSS sg13_hv_nmos w=6u l=1u ng=1 m=1
* second stage: 10 x Ib; MN7 has the current density of MN3/MN4 (no systematic offset)
XMN7 OUT o1 VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=1
XMP6 OUT vbp VDD VDD sg13_hv_pmos w=50u l=0.5u ng=10 m=1
* Miller compensation: Cc = 30 x 30 um cap_cmim (~1.4 pF, the generator maximum), Rz = 24 squares rppd (~6.2 kohm)
XRZ o1 cz VSS rppd w=1u l=24u b=0 m=1
XCC cz OUT cap_cmim w=30u l=30u m=1
.ends ota2
