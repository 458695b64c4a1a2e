# obuf milestone one: the specification table from hand analysis

Written by `size.tcl -note` on 2026-12-16 from the hand analysis (size.tcl, tt, 27 C, 3.3 V,
input at VDD/2) and the schematic-level benches at every corner of spec/corners.tcl. The table
below is fixed from here on: `tests/brief.tcl` fails when a limit of `spec.tcl` differs from the
"limit" column, differs from the client's figure without a reason, or by more than one revision
(a factor of 2; 6 dB; 10 degrees of phase margin).

Amended by issue 12: a limit never changes. Client rows hold the client's figure, our rows the
figure they were first committed with (spec/frozen.tcl), and this note may only confirm, set or
tighten. Its noise row had eased 100 to 200 nV/rtHz; it is confirmed at 100, where hand analysis
predicts a miss, and the row stands in the not-yet-met list.

| row | class | client | before | limit | hand (tt) | sim tt | sim worst | at | decision |
|---|---|---|---|---|---|---|---|---|---|
| iq | binding | 250 | 250 | 250 uA | 173 | 166 | 227 | ff_125_3v0 | confirm |
| dc_gain | binding | 80 | 80 | 80 dB | 87.8 | 96.1 | 81.6 | ff_125_3v6 | confirm |
| gbw | binding | 5 | 5 | 5 MHz | 8.25 | 9.12 | 6.17 | ss_125_3v0 | confirm |
| pm | binding | 55 | 55 | 55 deg | 77 | 73.2 | 63.6 | ff_m40_3v6 | confirm |
| swing | binding | 150 | 150 | 150 mV | 58.2 | 40.1 | 63.3 | ss_125_3v6 | confirm |
| thd | binding | -66 | -66 | -66 dB | -100 | -113 | -96.7 | ff_125_3v6 | confirm |
| ring | binding | - | new | 1 mV | - | 4.65e-8 | 1.26e-7 | sf_m40_3v0 | set |
| pm_load | stretch | - | new | 45 deg | - | 78.3 | 70.8 | ff_125_3v6 | set |
| iq_pex | binding | 250 | new | 250 uA | 173 | - | - | post-layout: issue 7 | set |
| dc_gain_pex | binding | 80 | new | 80 dB | 87.8 | - | - | post-layout: issue 7 | set |
| gbw_pex | binding | 5 | new | 5 MHz | 8.25 | - | - | post-layout: issue 7 | set |
| pm_pex | binding | 55 | new | 55 deg | 77 | - | - | post-layout: issue 7 | set |
| swing_pex | binding | 150 | new | 150 mV | 58.2 | - | - | post-layout: issue 7 | set |
| thd_pex | binding | -66 | new | -66 dB | -100 | - | - | post-layout: issue 7 | set |
| vos_sigma | stretch | - | 2 | 2 mV | 1.71 | 1.43 | 1.43 | tt | confirm |
| thd_mc | stretch | - | new | -66 dB | -59.4 | -60.8 | -60.8 | tt | set |
| gm_spread | stretch | - | 15 | 15 % | 8.87 | 9.08 | 12.2 | ff_m40_3v6 | confirm |
| psrr | stretch | - | 60 | 60 dB | 78.3 | 85.8 | 82.7 | ss_125_3v0 | confirm |
| cmrr | stretch | - | 60 | 60 dB | 78.3 | 89.9 | 80.5 | ff_125_3v6 | confirm |
| noise | stretch | - | 100 | 100 nV/rtHz | 197 | 116 | 212 | fs_125_3v6 | confirm; hand predicts a miss: stands in the list |
| load_droop | stretch | - | new | 700 mV | 965 | 148 | 174 | ss_125_3v0 | set |
| load_settle | stretch | - | new | 1 us | 0.133 | 0.128 | 0.187 | ss_m40_3v0 | set |
| line_dev | stretch | - | new | 10 mV | 5.82 | 2.56 | 3.56 | ss_125_3v0 | set |
| startup | stretch | - | new | 10 us | 0.128 | 0.152 | 0.347 | ss_m40_3v0 | set |
| area | stretch | - | 40000 | 40000 um2 | 20200.0 | - | - | layout: issue 7 | confirm |
| drc | binding | 0 | 0 | 0 errors | - | - | - | layout: issue 7 | confirm |
| lvs | binding | 1 | 1 | 1 match | - | - | - | layout: issue 7 | confirm |

## Reasons, row by row

- **iq**: client figure, confirmed: hand and every corner below it (PTAT bias: the hot, low-R corners are the worst)
- **dc_gain**: client figure, confirmed: folded cascode into a 2 kOhm output stage meets it at every corner (least at ff, 125 C, 3.6 V)
- **gbw**: client figure, confirmed: constant-gm bias (gm ~ 1/R) and Cc from an 8.5 MHz target leave margin at the slow corners
- **pm**: client figure, confirmed: cascoded Miller puts the output pole well above the crossover at every corner
- **swing**: client figure, confirmed: output devices sized 2.75 x the width that just meets it at ss 125 C 3.0 V
- **thd**: client figure, confirmed: the loop gain at 1 kHz holds the output stage's distortion far below it
- **ring**: ours: the local loops at the output gates, which the loop probe does not see, must not oscillate at the load step's current; 1 mV is far above a settled output (< 1 uV) and far below a ringing one (~1 V)
- **pm_load**: ours: the class-AB output's gm rises tenfold at 1 mA; 45 deg keeps the load step from ringing
- **iq_pex**: client figure, post-layout
- **dc_gain_pex**: client figure, post-layout
- **gbw_pex**: client figure, post-layout
- **pm_pex**: client figure, post-layout
- **swing_pex**: client figure, post-layout
- **thd_pex**: client figure, post-layout
- **vos_sigma**: ours: Pelgrom hand sum (pair, sinks, mirror) under it; 2 mV keeps a 3-sigma offset under 6 mV
- **thd_mc**: ours: the client's THD figure held under mismatch
- **gm_spread**: ours: hand from the kit gm/Id with the moderate-inversion bump at the hand-over; 15 % keeps GBW and PM within their margins
- **psrr**: ours: hand = loop gain at 1 kHz; 60 dB leaves ~20 dB for the supply paths the hand leaves out
- **cmrr**: ours: as psrr
- **noise**: ours, confirmed at 100 (amended by issue 12: the note first read "revised from 100 (x2)" to 200, an easing, and a limit never changes): the hand sum of the NMOS pair, sinks and mirror flicker at 1 kHz is near 200 nV/rtHz, so hand analysis predicts a miss and the row stands in the not-yet-met list; the devices would need ~4.5x their area for 100
- **load_droop**: ours: hand 1 mA / (CL 2 pi GBW) is an upper bound (the class-AB output answers before the loop); 700 mV keeps the output inside the 2.5 Vpp range
- **load_settle**: ours: hand ln(droop / 1 mV) loop time constants; 1 us allows 5x for the slowest corner and the edge's slew
- **line_dev**: ours: hand 0.3 V through the loop gain at the edge's frequency, with margin for the supply paths the hand leaves out
- **startup**: ours: hand slew of VDD/2 on Cc with the tail current; 10 us allows for the bias loop and is a hundredth of the slow ramp
- **area**: ours: a 200 um x 200 um tile; hand estimate 4 x the devices' W L
- **drc**: sign-off
- **lvs**: sign-off

## Margins at the worst corner (schematic)

- quiescent current: worst 227 uA at ff_125_3v0 against 250 uA: margin 22.7 uA (9 % of the limit).
- GBW: worst 6.17 MHz at ss_125_3v0 against 5 MHz: margin 1.17 MHz (23 % of the limit).
- phase margin: worst 63.6 deg at ff_m40_3v6 against 55 deg: margin 8.58 deg.
- swing (worse rail): worst 63.3 mV at ss_125_3v6 against 150 mV: margin 86.7 mV (58 % of the limit).
- DC gain: worst 81.6 dB at ff_125_3v6 against 80 dB: margin 1.59 dB.
- THD: worst -96.7 dB at ff_125_3v6 against -66 dB: margin 30.7 dB.

## Hand analysis against simulation (tt)

| quantity | hand | simulated | note |
|---|---|---|---|
| iq | 173 | 166 | bias legs, tail split at VDD/2 by the switch (weak inversion), mirror, output |
| dc_gain | 87.8 | 96.1 | folded-cascode output resistance x output stage gain into 2 kOhm |
| gbw | 8.25 | 9.12 | gm_in / (2 pi 2 Cc); the real crossover also carries A2/(1+A2) (~0.8) and the zero's lift |
| pm | 77 | 73.2 | cascoded-Miller output pole, the cascode node and the mirror doublet only: the damping branch, the floating class-AB loop and the gate-drain capacitances are left out |
| swing | 58.2 | 40.1 | triode R_on of the output devices at ss, 125 C, 3.0 V against 2 kOhm (the hand is at that corner, the simulation at tt) |
| thd | -100 | -113 | output-gate swing n UT ln(Ipk/Iq) over the first stage's gain at 1 kHz: an order of magnitude, not a figure |
| gm_spread | 8.87 | 9.08 | pairs alone and half-and-half at the hand-over from the kit's gm/Id |
| noise | 197 | 116 | drain noise of one NMOS pair device, one sink and one mirror device, each simulated alone |
| vos_sigma | 1.71 | 1.43 | Pelgrom with the kit's mismatch coefficients: pair, sinks, mirror |
| load_droop | 965 | 148 | 1 mA into 20 pF for 1/(2 pi GBW); the class-AB output answers faster than the loop |
| line_dev | 5.82 | 2.56 | 0.3 V through the loop gain at the edge's frequency |
| startup | 0.128 | 0.152 | slew of VDD/2 on Cc with the tail current (an upper bound: the output follows the ramp) |
| thd_mc | -59.4 | -60.8 | 3 sigma of the offset step between the pairs as a pulse train twice a period |

## What the corner runs changed before this note

- NMOS tail: sized so that the NMOS pair's gm equals the PMOS pair's at the kit's own gm/Id (8:6.5 of the
  switch's current), not by the weak-inversion slope factors alone (8:7 gave 19 % gm spread).
- Input pairs twice as wide (PMOS 240/1, NMOS 120/1 um): deeper in weak inversion, the hand-over bump in
  gm falls from 15 % to under 10 % at tt, and offset and flicker noise fall with the area.
- Top mirror XMP7/8 solved from the floating current source's balance (Vsg(XMP7) = Vsg(XMPO) at the
  least mirror current), 34/1 um instead of 90/1.5 um: the mirror's gate capacitance fell 4x, the
  mirror doublet left the crossover region (PM +7 deg at ff, GBW +35 % at ss, -40 C, 3.0 V), and the
  floating source keeps both devices on (at 60/1 um XMN11 went off at sf, 3.0 V and GBW fell 40 %).
  The smaller mirror costs DC gain at ff, 125 C, 3.6 V (the NMOS cascodes sit near 0.3 V there) and
  flicker noise at the hot corners.
- Compensation: Miller caps with nulling resistors (Rz on the output pole's zero) met every row of the
  table and rang at 40 to 60 MHz while the buffer sourced or sank 1 mA: above the zero the loop gain
  flattens at gm_in (Rz - 1/gm_out), which was above 0 dB, and at 1 mA gm_out is ten times its
  quiescent value. Now the caps go from OUT to the summing cascodes' sources (cascoded Miller, no
  feed-forward, output pole up by Cc/C(gate)); that alone rang too, in the local loop of each output
  gate through its cascode (1 V p-p at tt while sinking 1 mA), so a small RC (13 kOhm, 0.1 pF) from each
  gate to OUT damps it. New rows hold both: ring (binding, ours) and pm_load (stretch), since the
  client's phase-margin probe at the feedback point cannot see a local loop.
- GBW target 8.5 MHz for the cascoded caps (30 x 30 um): the slowest corner keeps GBW above 6 MHz and the
  fastest keeps 63 deg before extraction.

## THD under mismatch and the input-pair area

A complementary-input buffer at unity gain crosses the pairs' hand-over twice a period; the offset
step between the two pairs (each pair's own offset) is then a pulse train on the output, and its
harmonics set the THD under mismatch. The 50-draw Monte Carlo at tt gives thd_mc = -60.8 dB
(worse of the worst draw and mean + 3 sigma; hand -59.4 dB). The offset step
scales as 1/sqrt(W L) of the pairs, its harmonics with it: 10 dB per decade of area.
For thd_mc to stay at -66 dB the pairs would need 2393 um^2 of gate in all
(now 720 um^2: XMP1/2 2 x 240/1 um, XMN1/2 2 x 120/1 um),
3.3 times the present area. The row is stretch and stays a miss.

