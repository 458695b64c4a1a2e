* obuf: OPRAIL 3.3 V rail-to-rail class-AB output buffer.
* Written by blocks/obuf/size.tcl from its design choices; do not edit, rerun it.
* Widths are total widths (w = ng x finger width). Pins: VDD VSS INP INN OUT
.subckt obuf VDD VSS INP INN OUT
* bias: rppd beta multiplier in weak inversion, K = 4: Ib R = n UT ln K (5.04 uA)
XMB1 nbn nbn VSS VSS sg13_hv_nmos w=20u l=1u ng=2 m=1
XMB2 vbp nbn nr VSS sg13_hv_nmos w=80u l=1u ng=8 m=1
XRB nr VSS VSS rppd w=1u l=49u b=0 m=1
XMB3 nbn vbp VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMB4 vbp vbp VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
* start-up: XMS1 (weak, long) lifts xs while nbn is low; XMS3 then pulls vbp down;
* once running XMS2 holds xs near VSS (wide, so XMS3 stays off at 3.6 V and -40 C)
XMS1 xs VSS VDD VDD sg13_hv_pmos w=0.5u l=50u ng=1 m=1
XMS2 xs nbn VSS VSS sg13_hv_nmos w=20u l=1u ng=2 m=1
XMS3 vbp xs VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
* NMOS sink reference (strong inversion, long: the sinks mirror it)
XMB5 nbs vbp VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMB6 nbs nbs VSS VSS sg13_hv_nmos w=24u l=3u ng=4 m=1
* cascode gates: a replica diode at the cascode's density plus I R (PTAT, as the
* weak-inversion Vdsat of the mirror and sinks it sets: Vcp = 0.23 V, Vcn = 0.25 V at 27 C)
XMNbcs vbpc nbs VSS VSS sg13_hv_nmos w=24u l=3u ng=4 m=1
XMPbc vbpc vbpc prc VDD sg13_hv_pmos w=70u l=1u ng=7 m=1
XRPC VDD prc VSS rppd w=0.5u l=88u b=0 m=1
XMPbcs vbnc vbp VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMNbc vbnc vbnc nrc VSS sg13_hv_nmos w=22.5u l=2u ng=3 m=1
XRNC nrc VSS VSS rppd w=0.5u l=95u b=0 m=1
* class-AB stacks: Vgs(out) + Vgs(AB) = Vgs(d1) + Vgs(d2) sets I(out) = 95 uA
XMNabs vbpab nbs VSS VSS sg13_hv_nmos w=12u l=3u ng=2 m=1
XMPd1 pd1 pd1 VDD VDD sg13_hv_pmos w=2.25u l=0.5u ng=1 m=1
XMPd2 vbpab vbpab pd1 VDD sg13_hv_pmos w=1.5u l=1u ng=1 m=1
XMPabs vbnab vbp VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMNd1 nd1 nd1 VSS VSS sg13_hv_nmos w=0.58u l=0.5u ng=1 m=1
XMNd2 vbnab vbnab nd1 VSS sg13_hv_nmos w=0.8u l=1u ng=1 m=1
* switch reference: two NMOS diodes (tracks the NMOS pair's threshold)
XMPrs vref vbp VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMNr1 vref vref nr1 VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
XMNr2 nr1 nr1 VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
* input stage: PMOS pair on the tail; above vref XMP6 hands the tail to the NMOS
* pair through XMN6:XMN5 = 8:6.5 (the NMOS pair's gm equals the PMOS pair's; nn/np = 0.870)
XMP5 tp vbp VDD VDD sg13_hv_pmos w=14u l=2u ng=2 m=1
XMP1 fn1 INN tp VDD sg13_hv_pmos w=240u l=1u ng=24 m=1
XMP2 fn2 INP tp VDD sg13_hv_pmos w=240u l=1u ng=24 m=1
XMP6 nsw vref tp VDD sg13_hv_pmos w=20u l=1u ng=2 m=1
XMN6 nsw nsw VSS VSS sg13_hv_nmos w=8u l=2u ng=2 m=1
XMN5 tn nsw VSS VSS sg13_hv_nmos w=6.5u l=2u ng=2 m=1
XMN1 fp1 INN tn VSS sg13_hv_nmos w=120u l=1u ng=12 m=1
XMN2 fp2 INP tn VSS sg13_hv_nmos w=120u l=1u ng=12 m=1
* summing stage: top mirror, cascodes, sinks; floating source (left) and
* floating class-AB control (right) between the cascodes
XMP7 fp1 nlt VDD VDD sg13_hv_pmos w=24u l=1u ng=4 m=1
XMP8 fp2 nlt VDD VDD sg13_hv_pmos w=24u l=1u ng=4 m=1
XMP9 nlt vbpc fp1 VDD sg13_hv_pmos w=240u l=1u ng=24 m=1
XMP10 A vbpc fp2 VDD sg13_hv_pmos w=240u l=1u ng=24 m=1
XMN7 fn1 nbs VSS VSS sg13_hv_nmos w=84u l=3u ng=14 m=1
XMN8 fn2 nbs VSS VSS sg13_hv_nmos w=84u l=3u ng=14 m=1
XMN9 nlb vbnc fn1 VSS sg13_hv_nmos w=80u l=2u ng=8 m=1
XMN10 B vbnc fn2 VSS sg13_hv_nmos w=80u l=2u ng=8 m=1
XMP11 nlb vbpab nlt VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
XMN11 nlt vbnab nlb VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMP12 B vbpab A VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
XMN12 A vbnab B VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
* output: common source, sized for 150 mV into 2 kOhm at ss 125 C 3.0 V x 2.0
XMPO OUT A VDD VDD sg13_hv_pmos w=85u l=0.5u ng=10 m=1
XMNO OUT B VSS VSS sg13_hv_nmos w=22u l=0.5u ng=4 m=1
* Miller, cascoded: Cc = 1.37 pF from OUT to each cascode source (with Cd, GBW target 6.9 MHz)
XCMA fp2 OUT cap_cmim w=30u l=30u m=1
XCMB fn2 OUT cap_cmim w=30u l=30u m=1
* damping of the gate loops at +-1.0 mA (zeta 0.35): Rd 14.3 kOhm + Cd 225 fF to OUT
XRDA A cda VSS rppd w=1u l=55u b=0 m=1
XCDA cda OUT cap_cmim w=12u l=12u m=1
XRDB B cdb VSS rppd w=1u l=55u b=0 m=1
XCDB cdb OUT cap_cmim w=12u l=12u m=1
* bias-line decoupling: keeps the beta-multiplier loop quiet when the input swings
XCDP VDD vbp cap_cmim w=10u l=10u m=1
XCDN nbn VSS cap_cmim w=10u l=10u m=1
* dummies: a finger at each end of every row of the matched arrays (layout/obuf.tcl)
XDUMN0p5 VSS VSS VSS VSS sg13_hv_nmos w=11u l=0.5u ng=2 m=1
XDUMN1 VSS VSS VSS VSS sg13_hv_nmos w=40u l=1u ng=4 m=1
XDUMN2 VSS VSS VSS VSS sg13_hv_nmos w=20u l=2u ng=2 m=1
XDUMN3 VSS VSS VSS VSS sg13_hv_nmos w=24u l=3u ng=4 m=1
XDUMP0p5 VDD VDD VDD VDD sg13_hv_pmos w=17u l=0.5u ng=2 m=1
XDUMP1 VDD VDD VDD VDD sg13_hv_pmos w=72u l=1u ng=8 m=1
.ends obuf
