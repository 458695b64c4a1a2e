* bias: OPRAIL bias block. rppd current reference (beta multiplier) feeding a
* mirror bank of NMOS sinks and PMOS sources; the bank is drawn as a fine
* interdigitated common centroid (layout/pattern.tcl), so every finger of the bank
* is its own device here (ng=1, m=1) with the name the layout gives it, dummies too.
* Pins: VDD VSS IN1A IN1B IN2 IP1A IP1B IP2 (IN*: NMOS sinks, IP*: PMOS sources)
*   IN1A, IP1A  1:1, 5 uA: obuf's bias input (sink into its PMOS reference
*               diode, source into its NMOS reference diode)
*   IN1B, IP1B  1:1, 5 uA: the analog mux / top-level test bias (matched to IN1A, IP1A)
*   IN2,  IP2   1:2, 10 uA: the interconnect monitor's ring-oscillator readout
.subckt bias VDD VSS IN1A IN1B IN2 IP1A IP1B IP2
* reference: beta multiplier, MN2 = 8 x MN1 over R = XR1..XR8 (8 x 18.5 squares
* rppd in series, 148 squares): I R = UT (v(I/Is) - v(I/8 Is)), no threshold in
* it (EKV, hand.tcl); 5 uA at tt, gm(MN1) ~ 1/R (the constant-gm bias)
XMN1 nbn nbn VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
XMN2 vbp nbn nr VSS sg13_hv_nmos w=32u l=4u ng=8 m=1
XR1 nr r1 VSS rppd w=1u l=18.5u b=0 m=1
XR2 r1 r2 VSS rppd w=1u l=18.5u b=0 m=1
XR3 r2 r3 VSS rppd w=1u l=18.5u b=0 m=1
XR4 r3 r4 VSS rppd w=1u l=18.5u b=0 m=1
XR5 r4 r5 VSS rppd w=1u l=18.5u b=0 m=1
XR6 r5 r6 VSS rppd w=1u l=18.5u b=0 m=1
XR7 r6 r7 VSS rppd w=1u l=18.5u b=0 m=1
XR8 r7 VSS VSS rppd w=1u l=18.5u b=0 m=1
XMP1 nbn vbp VDD VDD sg13_hv_pmos w=8u l=4u ng=2 m=1
XMP2 vbp vbp VDD VDD sg13_hv_pmos w=8u l=4u ng=2 m=1
* the reference current into the bank diodes: MP3 (copy of MP2) into the NMOS
* diode nd, MN3 (copy of MN1) out of the PMOS diode pd
XMP3 nd vbp VDD VDD sg13_hv_pmos w=8u l=4u ng=2 m=1
XMN3 pd nbn VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
* start-up: MS1 (weak, long) lifts xs while nbn is low; MS3 then pulls vbp down
* and the loop starts; running, MS2 holds xs near VSS and MS3 is off
XMS1 xs VSS VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMS2 xs nbn VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMS3 vbp xs VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
* NMOS bank (one row, X D B A C D D C A B D X): A diode, B and C 1:1, D 1:2,
* X dummies (every terminal on VSS); finger size 2u/4u
XNA1 nd nd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XNA2 nd nd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XNB1 IN1A nd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XNB2 IN1A nd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XNC1 IN1B nd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XNC2 IN1B nd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XND1 IN2 nd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XND2 IN2 nd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XND3 IN2 nd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XND4 IN2 nd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XNX1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XNX2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
* PMOS bank, the same pattern: A diode, B and C 1:1, D 1:2, X dummies (on VDD);
* finger size 4u/4u (the PMOS's lower mobility: about the NMOS's overdrive)
XPA1 pd pd VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XPA2 pd pd VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XPB1 IP1A pd VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XPB2 IP1A pd VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XPC1 IP1B pd VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XPC2 IP1B pd VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XPD1 IP2 pd VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XPD2 IP2 pd VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XPD3 IP2 pd VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XPD4 IP2 pd VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XPX1 VDD VDD VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XPX2 VDD VDD VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
.ends bias
