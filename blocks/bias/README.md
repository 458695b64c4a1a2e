# bias: rppd current reference and mirror bank (single and double guard ring)

![bias_ring1: single guard ring](bias_ring1.png)

![bias_ring2: double guard ring](bias_ring2.png)

Requirement 3 of the statement of work (issue 8). An rppd-based current
reference (a beta multiplier: the constant-gm bias the buffer's GBW tracks)
with a start-up feeds a mirror bank of NMOS sinks and PMOS sources. The bank
is drawn as a fine interdigitated common centroid, a dummy finger at both
ends of each row, a P+ guard ring (VSS) round the NMOS row and an N+ guard
ring (VDD) round the PMOS row; in two versions of one layout script:
`bias_ring1` (single ring) and `bias_ring2` (double ring: P+ inside N+ round
the NMOS row, N+ inside P+ round the PMOS row). 41 devices in the netlist
(every bank finger and dummy its own device), 20 as the LVS deck combines
them. The client gives the block no figures: every limit is ours, from the
hand analysis (`hand.tcl`), with its reason in `spec.tcl`.

## Circuit and currents

- Reference: MN1 (4/4 um) and MN2 (8 x 4/4 um, K = 8) share their gate; MN2's
  source sits on R = 8 rppd in series (1 x 18.5 um each, 148 squares, 38.5
  kOhm); the PMOS mirror MP1/MP2 (8/4 um) forces equal currents. Then
  I R = UT (v(I/Is S) - v(I/(Is K S))): no threshold in it, gm(MN1) ~ 1/R.
  5 uA at tt (4.92 simulated).
- Start-up: MS1 (0.5/20 um PMOS, gate on VSS) lifts xs while nbn is low;
  MS3 then pulls vbp down and the loop starts; running, MS2 holds xs at
  ~20 mV and MS3 is off. (Seen: the netlist without MS3 fails the start-up
  bench at tt, ss_m40_3v0 and sf_m40_3v6, the loop staying in its
  no-current state; at ff_125_3v6 junction leakage starts it in 3.2 us.)
- MP3 (copy of MP2) feeds the NMOS bank's diode (nd), MN3 (copy of MN1) the
  PMOS bank's diode (pd).
- Bank, each array one row `X D B A C D D C A B D X` (layout/pattern.tcl):
  A the diode (2 fingers), B and C the 1:1 pair (2 fingers each), D the 1:2
  output (4 fingers), X dummies (every terminal on the rail). NMOS finger
  2/4 um, PMOS finger 4/4 um.

| pin | what | for |
|---|---|---|
| VDD, VSS | 3.3 V supply | |
| IN1A | NMOS sink, 1:1, 5 uA | obuf's bias input: sinks its PMOS reference diode (replaces obuf's own beta multiplier when the two are joined at the top level) |
| IP1A | PMOS source, 1:1, 5 uA | obuf's bias input: sources its NMOS reference diode |
| IN1B, IP1B | 1:1, 5 uA, matched to IN1A, IP1A | the analog mux and top-level test bias (requirement 5) |
| IN2, IP2 | 1:2, 10 uA | the interconnect monitor (requirement 4): its ring oscillators' readout buffer |

Supply current 41.7 uA at tt with every output loaded.

## Folder

```
netlist/bias.spice   hand-written netlist (the one source; CDL for LVS and both layouts' names come from it)
layout/pattern.tcl   the finger order and the arrays, as data in one place
layout/bias.tcl      Magic layout script, ring style from the cell name (bias_ring1, bias_ring2)
bench/*.spice        benches: op sweep startup grad mc; second methods optran smallsig startup_iq ratioac gradlin mc200 pelgrom
bench/mc.ctl         the Monte Carlo loop and statistics, shared by mc (50 draws) and mc200 (200)
spec.tcl, xcheck.tcl the spec table and the cross-check pairs (data)
hand.tcl             hand analysis from the netlist sizes (EKV, the L = 4 um devices' constants)
gradient.tcl         the gradient view: a view's netlist with a threshold offset on every bank finger
netcap.tcl           the bank nets' wiring capacitance from the C extraction (version comparison)
rename.tcl           the netlist under a cell's name (LVS and the extracted views)
lcheck_cases.tcl     runs the layout check's limit cases (and its GDS reading's)
cell.mk              mk/layout.mk for one of the two cells, plus the layout check and the faults
Makefile             make help
```

The layout check is `scripts/layout_check.tcl`, its second method for the
rings and taps `scripts/gds_rings.tcl` (on the GDS stream); the planted faults are
`tests/cases/faults/bias/*.tcl`, the layout check's limit cases
`tests/cases/bias/lcheck/`, the spec rows' and pairs' limit cases
`tests/cases/limits/bias/` (written by `scripts/limit_cases.tcl`).

## Targets

```sh
make -C blocks/bias lint        # kit devices only in the netlist
make -C blocks/bias sim         # benches at 17 corners, Monte Carlo at tt: runs/bias/sim/sch/
make -C blocks/bias hand        # hand analysis beside the typical simulation
make -C blocks/bias layout      # both cells, the layout check and its GDS reading: runs/bias/ring<N>/{layout,lcheck}/
make -C blocks/bias png         # the pictures above (ImageMagick's convert)
make -C blocks/bias drc         # KLayout DRC, full deck, --no_density only, both cells
make -C blocks/bias lvs         # KLayout LVS vs CDL from the one netlist, counts; netgen beside it
make -C blocks/bias pex         # Magic C and R+C extraction, the benches' views, the gradient view
make -C blocks/bias postsim     # benches on c1 c2 (17 corners) and rc1 rc2 (the plan below), second methods where their primaries run on R+C; Monte Carlo and Pelgrom at tt
make -C blocks/bias check       # spec table: runs/bias/report.md
make -C blocks/bias xcheck      # second methods: runs/bias/xcheck.md
make -C blocks/bias faults      # the planted faults and the layout check's limit cases
make -C blocks/bias signoff CORNERS=tt
```

Views: `sch` (hand-written netlist), `c1`/`rc1` (bias_ring1 extracted, C and
R+C), `c2`/`rc2` (bias_ring2), each extracted on its corner's wiring
(spec/corners.tcl: hrhc at ss and sf/fs hot, lrlc at ff, nominal at tt and
sf/fs cold). Post-layout corners: the C views at all 17; the R+C views at tt,
at each binding row's pre-layout worst corner (scripts/pexcorners.tcl, read from
the pre-layout run: ss_m40_3v0, ss_m40_3v6, ff_m40_3v0, ff_125_3v6 as it stands)
and at the two ends of the reference current, which are also the ends of
temperature and supply: ss_m40_3v0 (least) and ff_125_3v6 (most, worst
compliance). Each bench runs on R+C where a row it feeds is worst. The
second methods (every one sees only the pins, the gradient view's own
sources, or the labelled gate nets nd and pd) run on all four extracted views
where their primaries run on R+C (`pexcorners.tcl -pairs xcheck.tcl`: optran,
ratioac with op; smallsig, optran with sweep; startup_iq with startup; gradlin
with grad on c1 c2; a bench added so brings the primary of every pair it is the
second of, e.g. sweep where optran runs for iref: tt, ss_m40_3v0, ss_m40_3v6,
ff_m40_3v0, ff_125_3v6), pelgrom with mc at tt, and every pair is compared in
every view its row is held at.

## Benches and second methods

| figure | bench | second method | tolerance |
|---|---|---|---|
| reference current IN1A | op: DC, outputs at VDD/2 | optran: late average after a 10 us supply ramp from 0 V (uic) | 1 % |
| its deviation from 5 uA (the row iref) | op | optran, the same late average | 5 % |
| supply sensitivity, signed, and its magnitude (the row) | sweep: DC VDD 3.0 -> 3.6 V, outputs 1.65 V from their rails, worst output, %/V | smallsig: 1 V AC on VDD at 1 Hz | 25 % |
| temperature coefficient | sweep: DC temperature sweep, box -40..125 C | smallsig: three ops at -40, 27, 125 C | 2 % |
| compliance | sweep: each output swept to its rail, 5 % loss | optran: one slow transient ramp of all outputs | 30 mV |
| start-up | startup: 1 us and 1 ms ramps, IN1A within 1 % | startup_iq: the VSS pin's current within 1 % | 20 % |
| ratio with the outputs moved apart (the row, at equal voltages, is at the simulator's floor and held there) | op: a second DC op, IN1B +0.3, IN2 -0.15, IP1B -0.2, IP2 +0.1 V | ratioac: each output's AC conductance at the middle of its move, times the move | 3 % |
| ratio under the linear gradient (the row: the centroid's second-order rest) | grad: two ops, gradient off and on | gradlin: AC first order plus the hand sum k/2 g^2 <(x - xc)^2>, k = I''/I and gm/Id of each device from one finger's gate moved +-10 mV (a probe source in the gradient view) | 2 % |
| ratio under a quadratic profile | grad: two ops, profile off and on | gradlin: hand sum -gm/Id gq <(x - xc)^2> | 1 % |
| mismatch sigma | mc: 50 draws, seed 17, the kit's mismatch sections | pelgrom: the kit's coefficients, gm/Id of each output at its pin against its gate net (1 V AC on VDD) | 30 % |
| the same, r11 NMOS (catches a lost sqrt(2)) | mc200: 200 draws, seed 17, mc's code | pelgrom | 16 % |
| layout check's problems (each cell) | layout_check.tcl on the .mag files | gds_rings.tcl: the rings and taps on the GDS stream | equal |
| area (each cell) | Magic's box | the GDS stream (scripts/gds_bbox.tcl) | 2 % |

Every pair but the Monte Carlo one at 200 draws is compared in every view
its row is held at (sch, c1, rc1, c2, rc2; the gradient pairs on sch, c1, c2).
The ratio row sits at the simulator's floor at equal voltages: runbench's
1e-12 S from every node to ground (rshunt) adds 1.65 pA to each output, once
to IN2 and twice to 2 x IN1A, so |D/(2B) - 1| = 1.05e-5..2.36e-5 % (sch and
C views; R+C 1e-8..2e-7 %) and B/C - 1 is exactly 0: no second method could
reproduce it or catch its factor 2. The ratio pair compares the same op deck
with the outputs moved apart, where channel-length modulation (what the row's
limit is about) makes every ratio measurable, and holds the row's own figure
under 1e-4 % wherever it compares (its `floor` option): a real ratio error
there would fail the cross-check.

Reasons and the differences seen are in `xcheck.tcl`; the last run agreed
everywhere (352 comparisons over the five views; the largest, as a fraction
of the tolerance: supply sensitivity 0.70 (17 %) at sch/ff_m40_3v6, start-up
0.70 (14 %) at sch/ff_m40_3v6, mc_sigma 0.48 at c1/tt (its 50 draws), compliance
0.46 (14 mV) at rc2/ss_m40_3v6, ratio 0.19 (0.57 %), the gradient pairs 0.20
and 0.00, all from what the two methods differ in by design). In the
extracted views (worst of the four): psens 0.51, startup 0.40, comp 0.46,
ratio 0.19, tc 0.02, the gradient pairs 0.20 and 0.00 (c1 c2), mc_sigma
0.48/0.10/0.05/0.13 (c1 rc1 c2 rc2: another 50-draw sample in each). Each pair catches its primary doubled and halved at every view and
corner it compares (`make mutate`: 0 missed); the signed ones (psens, grad,
ratio) a flipped sign; mc_sigma200 a lost sqrt(2), which mc_sigma, at the
row's 50 draws (10 % standard error), cannot.

## Hand analysis against simulation (tt)

`make hand`; from the last run:

| quantity | hand | simulated |
|---|---|---|
| reference current | 3.68 uA | 4.92 uA |
| temperature coefficient, box -40..125 C | 3100 ppm/K | 2370 ppm/K |
| supply sensitivity, worst output | 2.3 %/V | 2.8 %/V (3.3 at ss_m40_3v0) |
| compliance | 0.32 V | 0.28 V |
| mirror 1:1 sigma NMOS / PMOS | 1.66 / 0.56 % | 1.41 / 0.55 % |
| ratio shift under the gradient, common centroid | 0 (first order) | 0.0007 % |
| the same with one B and one C finger traded | 0.34 % | 0.30 % (the swap fault) |
| Iref range over PVT, relative to tt | 0.72 .. 1.45 | 0.76 .. 1.46 |

The EKV reference equation gives the current 25 % low (its body-effect term
for MN2, whose source sits 0.19 V up, is too strong); R was set to 148
squares on the simulation, and the PVT band's limits use the hand's ratios
to tt, which agree.

## Measured (issue 11's run: 17 corners pre-layout, 4 extracted views at 3 corners)

| row | class | limit | worst | at | verdict |
|---|---|---|---|---|---|
| iref (tt, \|I - 5 uA\|) | binding | <= 5 % | 1.53 % | sch/tt | met |
| iref_lo | binding | >= 3.2 uA | 3.76 uA | sch/ss_m40_3v0 | met |
| iref_hi | binding | <= 8.0 uA | 7.21 uA | sch/ff_125_3v6 | met |
| ratio (at equal output voltages) | binding | <= 0.5 % | 2.4e-5 % | sch/ss_m40_3v6 | met |
| psens | binding | <= 4 %/V | 3.28 %/V | sch/ss_m40_3v0 | met |
| tc | binding | <= 3500 ppm/K | 2407 ppm/K | sch/ff_m40_3v0 | met |
| comp | binding | <= 0.5 V | 0.351 V | sch/ff_125_3v6 | met |
| startup | binding | <= 10 us | 0.077 us | sch/ss_m40_3v6 | met |
| grad | binding | <= 0.05 % | 0.0010 % | sch/ss_m40_3v0 | met |
| mc_sigma | stretch | <= 2 % | 1.41 % | sch/tt | met |
| iref_pex | binding | <= 5 % | 1.54 % | rc1/tt | met |
| iref_lo_pex, iref_hi_pex | binding | 3.2 .. 8.0 uA | 3.76 .. 7.21 uA | rc1/ss_m40_3v0, c1/ff_125_3v6 | met |
| ratio_pex | binding | <= 0.5 % | 2e-5 % | c1/ss_m40_3v0 | met |
| psens_pex | binding | <= 4 %/V | 3.28 %/V | rc1/ss_m40_3v0 | met |
| tc_pex | binding | <= 3500 ppm/K | 2385 ppm/K | c1/ff_125_3v6 | met |
| comp_pex | binding | <= 0.5 V | 0.351 V | c1/ff_125_3v6 | met |
| startup_pex | binding | <= 10 us | 0.132 us | rc1/ss_m40_3v0 | met |
| grad_pex (c1, c2: the order the layout check found) | binding | <= 0.05 % | 0.0010 % | c1/ss_m40_3v0 | met |
| mc_sigma_pex | stretch | <= 2 % | 1.71 % | c1/tt | met |
| drc1, drc2 | binding | 0 errors | 0, 0 | | met |
| lvs1, lvs2 | binding | match, counts equal | match, 20/20 devices (41 lines), netgen match | | met |
| lcheck1, lcheck2 | binding | 0 problems | 0, 0 | | met |
| area1, area2 | stretch | <= 5000 um2 | 3437, 4076 um2 | | met |

No not-yet-met row. The supply sensitivity is this topology's weak point
(the core's MP1 and MN2 see the whole supply change on their drains, and MN3
adds its own to the PMOS outputs): a cascoded core would bring it near
0.3 %/V at the cost of headroom at 3.0 V and -40 C; the row holds what the
simple core does.

## Layout

- One script, `layout/bias.tcl`; the ring style comes from the cell name.
  The core (kit device cells with their own rings, as ota2) sits at the
  bottom, the resistor column at its right, the bank above: the NMOS row,
  its drain buses (Metal3, one per net), the PMOS drain buses, the PMOS row.
- Each bank finger is the kit's nf = 1 device cell without a ring of its own,
  named as in the netlist (NA1, ND3, PX2 ...). One unit is placed, measured
  and removed; the row is then placed on a pitch of its width plus 0.52 um
  (5.2 um). Drains go up (NMOS) or down (PMOS) on Metal2 columns across all
  drain buses, each with one via2 onto its own bus: the order is in the wiring.
  Sources and dummies go the other way to the rail bus, with a via1 onto the
  inner ring where they cross it. The dummies' gates are tied to the inner
  ring; the diode's gate bar joins its drain bus.
- Guard rings are drawn by the script: a 0.36 um diffusion frame 1.0 um from
  the fingers (the thesis's spacing), 0.16 um taps every ~1 um under a
  continuous Metal1 frame, tied to the rail at both corners of the bus side.
  Each tap's centre is put on the grid first: with its edges snapped one by
  one, two taps of bias_ring1's P-side N+ ring came out 0.160 x 0.155 um
  (Cnt.a), which the GDS writer leaves without a cut. The kit's Magic DRC
  (the second DRC engine, issue 14) found them; KLayout saw no rule broken,
  and the layout check, which counts contacts in the .mag file, passed; its
  second method on the GDS stream (gds_rings.tcl) now sees such a tap lost.
  The double version nests the other polarity 1.3 um outside (NW.e1 and
  NW.f1, 0.62 um each, inside ThickGateOx), the NMOS row's outer N+ ring in a
  frame of nwell; each outer ring is tied by Metal2 stubs to a tie line.
- Pins: port labels with an area on the buses' right ends (outputs) and on
  the core's rails; nd and pd carry net labels.

## Layout check (`scripts/layout_check.tcl`)

Reads the drawn cell, not the generator: Magic extracts it (hierarchical); a
finger is any instance of a MOS device cell whose gate is on the array's gate
net or whose every terminal is on its rail; on the row of the gate-net ones,
sorted by x; its device is the net its drain reaches (the drains dict of
pattern.tcl maps nets to letters; every terminal on the rail is a dummy).
Rings: the flattened cell's tie diffusion (P+ and N+, contacts included),
every connected piece that surrounds the gates; closed when a flood of the
space inside its box, started at the gates, cannot reach the box's border
(the flooded cells in the ring's band are the gap); taps counted per side,
no stretch longer than 1.5 um without one; the Metal1's net (Magic's node
name at a tap) must be the rail of the polarity; the innermost ring must have
the well's polarity; the count must be the cell's (1 or 2). Report and
`lcheck_problems` in runs/bias/ring<N>/lcheck/lcheck.txt, the finger list
(instance, device found, x) in fingers.txt for the gradient view. Last run:

```
bias_ring1  array N  intended X D B A C D D C A B D X  found X D B A C D D C A B D X  ok
            array P  (the same)                                                       ok
            N.ring1 (P+) closed yes, taps bottom 66, top 66, left 7, right 7, rail VSS
            P.ring1 (N+) closed yes, taps bottom 66, top 66, left 9, right 9, rail VDD
            lcheck_problems 0
bias_ring2  patterns as above, ok
            N.ring1 (P+) closed yes, taps 66/66/7/7, VSS;  N.ring2 (N+) closed yes, taps 69/69/10/10, VDD
            P.ring1 (N+) closed yes, taps 66/66/9/9, VDD;  P.ring2 (P+) closed yes, taps 69/69/12/12, VSS
            lcheck_problems 0
```

Its limit cases (`make fault_lcheck_limits`, tests/cases/bias/lcheck/): one
tap moved to 1.495 um from its neighbour passes, to 1.505 um is reported; a
slot that leaves a 5 nm bridge passes, a 5 nm cut through the ring is
reported open with its place; a 0.3 um piece of the P+ ring drawn N+ (the
diffusion whole, the implant not) is reported open.

Its second method for the rings and taps, `scripts/gds_rings.tcl`, reads the
GDS stream (scripts/gds.tcl, plain Tcl: no Magic, no KLayout), the data the
mask shop gets: each array's row from the placements of its model's device
cells, its gates from their GatPoly; tie diffusion as the masks make it,
Activ with pSD over it P+, without N+, on a grid of the shapes' own edges;
the rings, their closure (the same flood), and the Cont cuts under Metal1 on
each ring's diffusion per side, no stretch over 1.5 um without one
(runs/bias/ring<N>/lcheck/gdsring.txt, `ring_problems`; the pair lcheck<N>
holds the two counts equal). It does not read the finger order (the wiring)
or the rail. Last run: the same boxes and the same counts per side as the
layout check, 0 problems in both cells. Both checks name the planted tap and
ring-gap faults and pass or report every limit case above; one more case,
`tap_cut_lost`, draws a tap's contact 0.160 x 0.155 um (what once happened to
two taps of bias_ring1): the layout check counts the .mag tile and passes (it
is not asked), the GDS reading finds no cut there and reports 1.975 um of the
side without a tap.

## Mismatch and gradient

- Monte Carlo: the kit's `*_mismatch` sections draw every finger on its own;
  seed 17, 50 draws; sigma of B/C and D/2B, NMOS and PMOS. The draws follow
  each netlist's device order, so each view is another sample of the same
  spread (the 50-draw sigma has a 10 % standard error). Pelgrom's sum
  (pelgrom) is within 0.6 % of 1000 draws (r11 NMOS 1.470 %, 109 s), so the
  cross-check's disagreement is the draws' own: 50 draws cannot hold a
  tolerance under 0.17, which catching a lost sqrt(2) needs; mc200 (the same
  code, mc.ctl, 200 draws, 5.0 %: 25 s against mc's 8 s, sch at tt only) holds
  0.16.
- Gradient: `gradient.tcl` puts a source in every bank finger's gate,
  dVt = 0.05 mV/um x (x - middle of the row) (NMOS: less gate drive, PMOS the
  same sign of threshold), x the finger's position: the pattern's before
  layout, the layout check's on the C extraction after it (so a finger drawn
  elsewhere, or wired to another drain, is simulated where and what it is).
  A threshold gradient rather than the kit's per-device trise: at its bias
  (|Vgs| ~ 1.2 V) the PMOS finger sits at its zero-temperature-coefficient
  point (seen: -0.006 %/K at fixed gate voltage, NMOS +0.25 %/K), so a
  temperature gradient would leave the PMOS row's order unseen.
  0.05 mV/um is 3.2 mV over the 64 um row, a stress far above a real wafer
  gradient, chosen so that one finger out of place shows plainly. The common
  centroid cancels it to first order (0.0007 % left); one B and one C finger
  traded moves r11 by 0.30 % (the swap fault). The same sources carry a
  quadratic profile, 0.002 mV/um^2 x (x - middle)^2 (1.6 mV at the row's
  ends), which the centroid does not cancel (each device moves by its
  fingers' mean (x - middle)^2: B's 331 um^2 against C's 61, r11 0.32 % at tt);
  the gradient pair compares it with the hand sum over the positions
  (gradient.tcl writes each device's mean, gradlin takes gm/Id from a probe
  source in series with one finger's gate of each device, moved +-10 mV, read
  at the device's output pin): 0.2 % apart at every corner. The row's own
  figure, the linear gradient's second-order rest, is held to the same hand
  sum's second order, k/2 (0.05 mV/um)^2 <(x - xc)^2> with k = I''/I from the
  same probe (plus the AC first order, 0 on the centroid): 3e-5 apart.

## The two versions side by side

| | bias_ring1 (single) | bias_ring2 (double) |
|---|---|---|
| area (Magic box) | 77.6 x 44.3 um, 3437 um2 | 77.6 x 52.5 um, 4076 um2 (+19 %) |
| rings round each row | P+ (VSS) / N+ (VDD) | P+ in N+ / N+ in P+ |
| wiring C on nd / pd (C extraction) | 19.9 / 21.4 fF | 21.6 / 22.5 fF |
| wiring C on IN1A IN1B IN2 / IP1A IP1B IP2 | 16.5 16.4 15.5 / 16.9 16.8 16.1 fF | 17.1 17.0 16.3 / 17.5 17.4 16.9 fF (+4 %: longer columns across two rings) |
| ratio shift under the gradient (c, tt) | 0.0007 % | 0.0007 % |
| MC sigma, worst ratio (c / rc, tt) | 1.71 / 1.51 % | 1.48 / 1.41 % |
| DRC / LVS / layout check | 0 / match 20 = 20 / 0 | 0 / match 20 = 20 / 0 |

Everything the flow can see is the same in both versions but area and a few
fF of wiring: the same devices, the same positions, the same ratios; the MC
difference is another sample of the same spread, not a ring effect. The
thesis (Chapter 4, Tables 1 and 2, TSMC 28 nm) measured what our models do
not hold: a single P+ or N+ ring raised the mirror's output 1 % (1X ring) to
5 % (2X ring) over the double ring, for PMOS and NMOS alike, from the stress
the ring's diffusion puts on the channel (its modified OSE model), and P+ or
mixed OD dummy fill raised the NMOS ratio 9 to 10 %. The kit's PSP models and
Magic's extraction carry no guard-ring or STI-stress term (no OSE, no
ring-width or implant-type parameter reaches a device), so here the two
versions simulate alike; only silicon, or a model with such a term, would
show the 1 to 5 %. The double ring costs 19 % area and 4 % net capacitance
for a difference our tools cannot quantify.

## Planted faults

| fault | change (scripted, in a run folder) | caught by | last run |
|---|---|---|---|
| fault_lcheck_swap | NB1 (IN1A) and NC1 (IN1B) trade drain vias (bias_ring1) | layout check: pattern; grad_pex misses on the extraction at tt | caught: positions 2 and 4 found C and B; grad_pex 0.303 % (limit 0.05); LVS still matches (20/20) |
| fault_lcheck_ring_gap | a 0.3 um slot in the NMOS row's P+ ring diffusion, in bias_ring1 and in bias_ring2 | layout check and its GDS reading: ring open, with its place | caught by both in both cells: bottom side, x 25.790..26.090 (at y 22.990 and 25.450); LVS still matches |
| fault_lcheck_tap | one tap of the PMOS row's N+ ring removed (bias_ring1) | layout check and its GDS reading: too few taps | caught by both: top side, 1.975 um without a tap at x 24.610..26.585 |
| fault_lcheck_limits | the limit cases: five for both checks, one (a tap without its cut in the stream) for the GDS reading | each as expected | 11 of 11 verdicts |

## CI time

When `make test` still ran all 17 corners (before the short form, `scripts/ci_corners.tcl`),
its bias tests on 2 cores (`taskset -c 0,1`, the machine shared
with other work): 113 to 136 s over two runs (last: sim 30 s, DRC of both
cells 29 s, postsim 29 s, LVS 11 s, faults 26 s, extraction 6 s, layout and
its check 5 s), plus bias's 142 limit cases in the shared limit_cases test
(~6 s).

Since then (measured one run at a time on one core, the machine shared): the
start-up benches' 4 ns step (the decay they measure has tau 44..60 ns; 20 ns
moved the figure 2.4 %) costs startup 0.7 -> 1.8 s and startup_iq 0.7 ->
1.7 s a corner (+36 s of CPU over the 17 corners), mc200's 200 draws 25..28 s
at tt (mc: 8..9 s), the gradient bench's third op 0.08 s a corner: sim on two
cores 61 -> 78 s here. 162 limit cases now.

The second methods on the extracted views (measured one target at a time on
two cores, `taskset -c 6,7`, JOBS=2, the machine shared, against the same
targets before the change): postsim 115 -> 171 s (its ngspice runs' CPU
200 -> 309 s, most of it startup_iq on the four views at its four corners;
the extraction of both cells is in both), sim 128 -> 139 s of CPU (ratioac,
gradlin's probes), faults 32 -> 38 s (the GDS reading of the faults and the
limit cases, one more Magic limit case), the shared limit-cases test
57 -> 89 s (the bias pairs' cases fill five views now: 192 cases).
