# obuf: OPRAIL 3.3 V rail-to-rail class-AB output buffer

![obuf layout](obuf.png)

The buffer of the statement of work (requirements 1 and 2): a complementary
input pair with constant-gm control, a folded-cascode summing stage, a floating
class-AB output control and cascoded Miller compensation with cap_cmim, driving
2 kOhm || 20 pF at 3.3 V. The netlist is written by `size.tcl` (sizing as code);
the milestone-one note [milestone-1.md](milestone-1.md) fixed the spec table.
Laid out whole (271 x 80 um), DRC clean, LVS match, extracted (C and R+C) and
re-simulated at tt and the four extreme corners, and where the gain margin is
least: every binding row is met before and after layout. The not-yet-met list
holds obuf's stretch misses: gain_margin_10 (pre- and post-layout), thd_mc and
noise.

## Pins

| pin | what |
|---|---|
| VDD | 3.3 V supply (3.0 to 3.6 V) |
| VSS | ground |
| INP | non-inverting input, 0 to VDD |
| INN | inverting input, 0 to VDD |
| OUT | output, 2 kOhm || 20 pF, within 150 mV of each rail |

The block takes no bias input: its rppd beta multiplier is inside.

## Topology

- **Bias.** An rppd beta multiplier in weak inversion (XMB1..XMB4, XRB: Ib R =
  n UT ln K, K = 4, about 4.5 uA): gm of a weak-inversion device is then 1/R,
  the same at every temperature (constant gm); start-up leg XMS1..XMS3. From
  it: the sink reference (XMB5/XMB6), the cascode gates (a replica diode plus
  I R, so the mirror's and the sinks' Vds track their PTAT weak-inversion
  Vdsat), the class-AB stacks, the switch reference vref (two NMOS diodes).
- **Input stage.** A PMOS pair (XMP1/2, 240/1 um) on the tail XMP5. A current
  switch (XMP6, gate at vref) takes the tail from the PMOS pair as the input
  common mode rises past vref and hands it, through the mirror XMN6:XMN5 =
  8:6.5, to the NMOS pair (XMN1/2, 120/1 um). The ratio makes the NMOS pair's
  gm equal the PMOS pair's (solved on the kit's own gm/Id), so gm stays within
  12 % from 0 V to VDD.
- **Summing stage.** Folded cascode: top mirror XMP7/8 (its width solved so
  that the floating current source XMP11/XMN11 splits its branch like the
  class-AB control), PMOS cascodes XMP9/10, NMOS sinks XMN7/8, NMOS cascodes
  XMN9/10.
- **Class-AB output.** The floating control XMP12/XMN12 between the output
  gates A and B, biased by two translinear stacks (XMPd1/XMPd2, XMNd1/XMNd2)
  that set the quiescent current of the common-source XMPO/XMNO to ~95 uA.
- **Compensation.** Cascoded Miller: XCMA (OUT to fp2, the source of XMP10
  above A) and XCMB (OUT to fn2, above B), 1.37 pF each (30 x 30 um, the largest
  cap the kit's generator draws); a damping branch at each gate (XRDA/XCDA,
  XRDB/XCDB: 14.3 kOhm in series with 0.22 pF to OUT), sized in `size.tcl` for
  the gate loops (see *Stability* below).
- **Dummies.** The matched arrays of the layout end in dummy fingers; the
  netlist lists them (XDUM*, every terminal on the rail) so LVS sees them.

### Devices by role (netlist/obuf.spice, written by size.tcl)

| role | devices | W/L (um), fingers |
|---|---|---|
| beta multiplier | XMB1, XMB2; XMB3, XMB4; XRB | 20/1 ng2, 80/1 ng8; 4/2; rppd 1/49 |
| start-up | XMS1; XMS2; XMS3 | 0.5/50; 20/1 ng2; 1/2 |
| sink reference | XMB5; XMB6 | 4/2; 24/3 ng4 |
| cascode gates | XMNbcs, XMPbc, XRPC; XMPbcs, XMNbc, XRNC | 24/3, 70/1 ng7, rppd 0.5/88; 4/2, 22.5/2 ng3, rppd 0.5/95 |
| class-AB stacks | XMNabs, XMPd1, XMPd2; XMPabs, XMNd1, XMNd2 | 12/3, 2.25/0.5, 1.5/1; 2/2, 0.58/0.5, 0.8/1 |
| switch reference | XMPrs; XMNr1, XMNr2 | 2/2; 5/1 |
| PMOS tail, pair | XMP5; XMP1, XMP2 | 14/2 ng2; 240/1 ng24 |
| current switch | XMP6; XMN6, XMN5 | 20/1 ng2; 8/2, 6.5/2 ng2 |
| NMOS pair | XMN1, XMN2 | 120/1 ng12 |
| top mirror, cascodes | XMP7, XMP8; XMP9, XMP10 | 24/1 ng4; 240/1 ng24 |
| sinks, cascodes | XMN7, XMN8; XMN9, XMN10 | 84/3 ng14; 80/2 ng8 |
| floating source, class-AB control | XMP11, XMN11; XMP12, XMN12 | 4/1, 2/1 |
| output | XMPO; XMNO | 85/0.5 ng10; 22/0.5 ng4 |
| compensation | XCMA, XCMB; XRDA, XCDA, XRDB, XCDB | cmim 30x30; rppd 1/55, cmim 12x12 |
| bias decoupling | XCDP, XCDN | cmim 10x10 |
| dummies | XDUMN0p5, XDUMN1, XDUMN2, XDUMN3, XDUMP0p5, XDUMP1 | a finger at each row end |

## Folder

```
size.tcl             sizing as code: hand analysis from design choices and one-point kit sims,
                     writes netlist/obuf.spice, prints predictions beside the tt simulation,
                     writes milestone-1.md once (milestone.tcl)
netlist/obuf.spice   the netlist (written by size.tcl; `make size` fails if it differs)
milestone-1.md       the milestone-one note: the spec table fixed, with reasons
layout/obuf.tcl      Magic layout script: reads w, l, ng and nets from the netlist, unit cells
                     measured and placed on pitches, rows and rings per device group, channel
                     tracks per net, generated pin labels
bench/*.spice        ngspice benches (below); bench/margins.ctl: the crossing search loop.spice includes
spec.tcl             the spec table (data); xcheck.tcl: each figure and its second method (data)
obuf.png             the layout (make png)
Makefile             make help
```

## Targets

```sh
make -C blocks/obuf size       # rewrite the netlist in runs/obuf/size, compare; hand vs tt simulation
make -C blocks/obuf sim        # every bench at every corner (17), Monte Carlo at tt: runs/obuf/sim/sch/
make -C blocks/obuf layout     # Magic: runs/obuf/layout/obuf.{mag,gds}, area.txt; every device group's guard ring checked (scripts/ring_check.tcl)
make -C blocks/obuf drc        # kit KLayout DRC, full deck (every rule category of it must be in the report), --no_density only; the kit's Magic DRC beside it
make -C blocks/obuf lvs        # kit KLayout LVS (device counts, parameters) and Netgen: both must match, and the ports in the layout's order
make -C blocks/obuf width      # the load current's wiring against the kit's current-density rules
make -C blocks/obuf pex        # Magic extraction: obuf_c.spice (C, flat, fingers merged), obuf_rc.spice (flat R+C), each also on the hrhc and lrlc wiring
make -C blocks/obuf postsim    # C view: the post-layout rows' benches at all 17 corners, MC at tt; R+C: where pexcorners.tcl says
make -C blocks/obuf check      # spec table and the not-yet-met list: runs/obuf/report.md
make -C blocks/obuf xcheck     # every figure against its second method: runs/obuf/xcheck.md
make -C blocks/obuf tstep      # every transient figure with its maximum step halved; the ringing benches against f20: runs/obuf/tstep.md
make -C blocks/obuf prepost    # before and after layout, side by side: runs/obuf/prepost.md
make -C blocks/obuf mutate     # report: each cross-check pair against its primary x2 and x0.5: runs/obuf/mutate.md
make -C blocks/obuf faults     # the planted faults, each must be caught
make -C blocks/obuf signoff CORNERS=tt
```

## Benches (one result line per figure)

| bench | measures | second method |
|---|---|---|
| op | Iq, unity gain at VDD/2 | iqtran: supply current late in a transient from 0 V |
| loop | loop gain by double injection with no load current and sourcing and sinking 1 mA: DC gain, GBW, PM and gain margin over every crossing (margins.ctl; each 0 dB crossing listed, xing_*), closed-loop peaking, f20 (the highest frequency with the loop gain above -20 dB) | ol: open loop, the loop closed for DC only, its own crossing search |
| ring | late peak-to-peak 1.5 us after a 2 mV kick at +-1 mA, 0.3 ns steps; the same 0.1 us after the kick (early_*), where a stable buffer's response is measurable | early: stepfd, the kick built from the closed-loop AC response (sine integral), no time axis; late: step's late window (another kick, another window), for the limit cycle |
| step | overshoot of a 10 mV step at 0 and +-1 mA (each load too), 0.3 ns steps | steptr: three buffers, one per load, in one trapezoidal transient, final levels from the DC operating point (the 10 mV step is not small-signal at the cold corners, see below) |
| swing | headroom to each rail into 2 kOhm, open loop, 100 mV overdrive | swingcl: closed-loop gain of -10 driven past the rails |
| thd | 1 kHz, 2.5 Vpp, unity gain, 2 kOhm || 20 pF, coherent DFT bins | thdfour: ngspice fourier over 10 periods, a transient of its own (trapezoidal, 12.5 us) |
| psrr, cmrr | 1 kHz, closed loop | ol: ratios of open-loop gains |
| noise | input-referred at 1 kHz (.noise) | noisesum: hand sum of device noise |
| gmcm | gm of both pairs over 0..VDD (gm spread) | gmcm_fd: finite differences on copies |
| mc | offset, 50 draws, seed 12 (tt) | pelgrom: kit coefficients and the op's gm |
| thdmc | THD under mismatch, 50 draws, seed 21 (tt) | thdqs: quasi-static THD on the same draws |
| loadstep | 0 -> 1 mA -> 0: droop, settling (each edge and the worse), regulation | loadstep_tr: each edge alone from its own op (droop, settling); loadstep_ss: the 10 uA step from Re Zout (linear) |
| linestep | 0.3 V supply step: output deviation | linestep_ss (linear, both edges) |
| startup | VDD from 0 in 1 us and in 1 ms: time to within 10 mV of VDD/2 | startup_iq: load current within 5 uA (10 mV / 2 kOhm) of its op value |

Every bench includes `spec/meta.inc` and ends with `spec/meta.ctl` (the
corner it ran at, held against the corner table by the checker). The
tolerances are in `xcheck.tcl`.

Every transient bench states in a comment the fastest dynamics it must see and
the maximum step that follows: 0.3 ns for ring, step and steptr (a twentieth of the
period at loop.f20_mhz, at most ~143 MHz at any corner), 2 ns for the load step
(10 ns edges), 20 ns for the 1 us supply edge, 0.5 us for THD (its tenth
harmonic), 12.5 us for thdfour (trapezoidal, an eighth of the tenth harmonic's
period: the largest step that holds, 0.14 dB at most with it halved; 16 us moved
THD by 0.49 dB). `make tstep` holds ring's, step's and steptr's step against f20 of every
corner run and reruns every transient figure with the maximum step halved, at
tt and at the corner where the figure is worst: no figure may move by more than
its cross-check tolerance (none moves by more than 0.2 % today).

### Overshoot and ringing: their second methods

The overshoot of the 10 mV step was held against the same step built from the
closed-loop AC response (stepfd, sine integral) within 1 point: too wide to see
a factor of 2 at 0.1 to 1.7 %, and the two were too far apart for a tighter
one (0.94 vs 1.69 % at ss_m40_3v0, 2.37 vs 1.61 % at ff_m40_3v6). The cause is
physical: the 10 mV step is not small-signal at the cold corners. A 1 mV step
in the same deck overshoots 0.96 % at ss_m40_3v0 and 2.32 % at ff_m40_3v6, as
the AC-built response does. At ss_m40_3v0 the nonlinearity is on the PMOS
pair's side (input at 1.1 V, the PMOS pair alone: 1.83 against 1.00 %; at
1.9 V, the NMOS pair: 0.57 against 0.61 %); at ff_m40_3v6 the step crosses the
pairs' hand-over, where the small-signal overshoot itself falls from 2.39 to
1.92 % over the step's 10 mV. A falling step reads otherwise (2.38 % at
ff_m40_3v6, 0.77 % at ss_m40_3v0). Two smaller faults went too: meas keeps 7
digits (on OUT, 1 uV: 9 % of the least per-load overshoot, 0.11 %), so step
reads OUT - MID; and the AC-built step took H(0) w1 t for the part of the
integral below its sweep, 0.1 % of the step high at 1 us, as large as the
least overshoots. The spec row's figure stays the 10 mV step's; its second
method is a transient built otherwise (steptr: three buffers, one per load, in
one trapezoidal transient, final levels from the DC operating point at the
step's top, the peak by vecmax), within 0.21 % at 16 corners and 1.8 % at
ff_m40_3v6, gear's own error at 0.3 ns on the 28 MHz ring there (trap, and gear
at 0.15 ns, both read 1.59 %). The pairs hold the worst load and each load
(rel 0.05).

The ring row's figure, the peak-to-peak 1.5 us after the kick, sits at the
simulator's floor (1e-6 to 1e-4 mV) on a stable buffer, and so does step's late
window, its second method: no factor of 2 can be seen there. The ring bench
now also reads the same peak-to-peak 0.1..0.4 us after the kick (early_*, the
same two runs, window ends on breakpoints): 3 to 23 uV. stepfd builds that kick
(2 mV in 5 ns, the ramp as a factor on H) from the closed-loop AC response and
takes the same window: within 1.0 % at 14 corners, 2.4 to 5.3 % at the cold
3.0 V corners, where 2 mV is not quite small-signal (a 0.2 mV kick agrees
within 0.6 %). The pairs ring, ring_src and ring_snk hold it (rel 0.10). On the
landed netlist (ff_m40_3v0, sinking) the window reads 9.2 mV against the linear
0.35 mV. The late pair (ring_late) stays for the limit cycle and gives ring_mv
its time-step tolerance.

## Hand analysis against simulation (tt)

`make size` prints it; `make hand` holds each figure to the typical simulation
with the project's hand gate (`scripts/handcheck.tcl`: within a factor of 2,
6 dB for a dB figure, 10 deg for a phase margin; the test `obuf.hand`), and
fails on a results file that lacks a figure it holds. The hand side is
`size.tcl`'s analysis at the tt operating point at VDD/2: device figures from
one-point kit simulations of each device at its own current, Vds and Vsb (no
simulation of the whole buffer), with the bias at the current the beta
multiplier really runs at (XMB2's body effect included). Table from
`tclsh blocks/obuf/size.tcl -results runs/obuf/sim/sch/tt/results.txt -check`
at commit 20fec83, on the tt results of `tclsh tests/run.tcl` at that commit:

| quantity | hand | simulated | how the hand figure is had |
|---|---|---|---|
| quiescent current | 162 uA | 166 uA | the bias, the tail split between the switch and the pairs on kit curves, the mirror and output currents |
| DC loop gain | 95.4 dB | 95.8 dB | folded cascode: each gds at the Vds it sees, the cascodes' (gm + gmb)/gds with their sources off the bulk, times the output stage's gain |
| GBW | 8.36 MHz | 8.37 MHz | the cascoded Cc carries OUT's current only: Gm / (2 pi (2 Cc + 2 Cd (1 + 1/A2) + (C_A + C_B)/A2)) |
| phase margin | 72.6 deg | 71.9 deg | the output gates' loop as a second order, and half the signal delayed through the left branch |
| gain margin | 16.5 dB | 12.1 dB | the same loop at -180 deg, worst of rest and 1 mA sourced or sunk (the NMOS gate's loop and the gates' coupling through the floating control are left out: both add phase there, so the hand figure is high) |
| swing at tt | 57.9 mV | 57.5 mV | the output devices' on-resistance at tt into 2 kOhm (81 mV by the same method at ss, 125 C, 3.0 V) |
| THD | -112.5 dB | -111.4 dB | the gate waveforms of the class-AB control's translinear loops; each harmonic's gate current from the first stage, referred to the input by Gm (the output stage only: the input's offset step at the pairs' hand-over adds harmonics of the same order) |
| gm spread | 8.7 % | 9.1 % | each pair alone and both at the hand-over |
| offset sigma | 1.15 mV | 1.29 mV | Pelgrom (the kit's coefficients): both pairs at their share, sinks and mirror at their currents |
| PSRR at 1 kHz | 85.0 dB | 85.2 dB | the supply reaches the gates through Cc and Cd only: Gm / (2 pi 1 kHz (Cc + Cd)) |
| CMRR at 1 kHz | 90.7 dB | 89.9 dB | the tail's shift between switch and pairs, passed by the cascodes' finite gain to the sink and mirror gds |
| noise at 1 kHz | 128 nV/rtHz | 122 nV/rtHz | drain noise of each pair, sink and mirror device at its current (one-point kit .noise), referred by Gm |
| load droop | 142 mV | 151 mV | the output device's Vsg change for 1 mA, divided by how far the gates move with OUT through each Cc and its cascode and Cd within the 10 ns edge |
| load settling | 0.10 us | 0.14 us | the edge plus the decay from the droop to 1 mV at 2 pi GBW (the slow tail is left out) |
| line step | 2.70 mV | 2.68 mV | (Cc + Cd) x 0.3 V/us over Gm |
| start-up | 0.17 us | 0.16 us | slewing VDD/2 on the Miller capacitance with the tail current (a bound; in the bench the bias starts late in the ramp) |
| THD under mismatch | -59.4 dB | -62.4 dB | the offset step at the hand-over as a pulse train, 3 sigma of each pair's own offset |

The milestone note (`milestone-1.md`, written once and fixed since) keeps the
hand column of the analysis as it stood then; its load-droop figure (965 mV,
the output capacitance charged until the loop answers) and its DC gain (87.8
dB, gds at a fixed 0.3 V) were the models this table replaced.

## Worst corner (schematic, 17 corners)

| row | limit | worst | at | margin |
|---|---|---|---|---|
| iq | <= 250 uA | 224.3 uA | ff_125_3v0 | 25.7 uA (10 %) |
| dc_gain | >= 80 dB | 82.6 dB | ff_125_3v6 | 2.6 dB |
| gbw | >= 5 MHz | 5.64 MHz | ss_125_3v0 | 0.64 MHz (13 %) |
| pm | >= 55 deg | 65.8 deg | ff_m40_3v6 | 10.8 deg |
| swing | <= 150 mV | 88.3 mV | ss_125_3v6 | 61.7 mV (41 %) |
| thd | <= -66 dB | -97.9 dB | ff_125_3v6 | 32 dB |
| ring (ours) | <= 1 mV | 4e-5 mV | ss_125_3v6 | stable |
| gain_margin (ours) | >= 6 dB | 8.89 dB | ff_m40_3v0, sinking 1 mA | 2.9 dB |
| gain_margin_10 (stretch) | >= 10 dB | 8.89 dB | ff_m40_3v0 | miss |
| pm_load (stretch) | >= 45 deg | 73.8 deg | ff_125_3v6 | |
| peaking (stretch) | <= 1 dB | 0.00 dB | | |
| overshoot (stretch) | <= 15 % | 1.7 % | ss_m40_3v0 | |
| vos_sigma (stretch, tt) | <= 2 mV | 1.29 mV | tt | |
| thd_mc (stretch, tt) | <= -66 dB | -62.4 dB | tt | miss |
| gm_spread (stretch) | <= 15 % | 12.2 % | ff_m40_3v6 | |
| psrr, cmrr (stretch) | >= 60 dB | 82.1, 80.0 dB | ss_125_3v0, sf_125_3v6 | |
| noise (stretch) | <= 100 nV/rtHz | 225.5 | fs_125_3v6 | miss |
| load_droop, load_settle (stretch) | <= 700 mV, 1 us | 181 mV, 0.27 us | ss_125_3v0, ss_m40_3v0 | |
| line_dev (stretch) | <= 10 mV | 3.84 mV | ss_125_3v0 | |
| startup (stretch) | <= 10 us | 0.36 us | ss_m40_3v0 | |

The full table by corner is `runs/obuf/report.md` after `make check`. The
stretch misses: gain_margin_10 (below), thd_mc (the pairs would need 3.3 times
their gate area, see the note) and noise at the hot 3.6 V corners (flicker of
the NMOS pair, sinks and mirror; the devices would need ~4.5 times their area
for 100 nV/rtHz).

## Stability: gain and phase margin by corner and load (issue 11)

The landed buffer oscillated at ff_m40_3v0 while sinking 1 mA (187 mV p-p at
68 MHz): the ring bench's 2 ns step had damped it away, and phase margin alone
(66 deg worst, at the first crossing) did not show it.

**What rang.** Each cascoded Miller cap closes a local loop at its output gate:
OUT, Cc, the cascode's source, the cascode, the gate, the output device, OUT.
The cascode's source is 1/gm_c in series with Cc, so above gm_c/Cc (16 MHz for
the NMOS side at ff_m40_3v0: gm_c 0.14 mS, Cc 1.37 pF) that branch is a
conductance, not a capacitor. The gate (C_G) and OUT (C_L) are then two
integrators in one loop: a resonance at w0^2 = gm_o (gm_c + 1/Rd) / (C_G C_L)
that only the damping branch can damp, by 2 zeta w0 = 1/(Rd C_G) when its Cd
is a short at w0. The landed branch had the right Rd (13 kOhm) but a 0.1 pF Cd:
5 kOhm at 68 MHz, so it hardly damped. Sinking 1 mA raises the NMOS output's
gm_o tenfold (w0 up, zeta down); cold and fast it is largest; and at 3.0 V the
input common mode (VDD/2 = 1.5 V) sits below the pairs' hand-over, so the PMOS
pair takes the whole tail out of the NMOS sinks and the NMOS cascode is left
with 7.7 uA (gm_c 0.14 mS) where at 3.6 V it carries 15 uA (0.21 mS): its
branch turns resistive lowest at the cold low-supply corners. In the main loop
this shows as a bump that lifts the loop gain over 0 dB again near 70 MHz:
three 0 dB crossings, the last at -191 deg.

**The fix, in size.tcl.** size.tcl sizes the damping branch by hand analysis for the gate
loops at the load step's current (1 mA): Rd from zeta = 0.35 on the side with
the larger gate capacitance (the PMOS output; C_G from the kit's Cgg of the
output device, x1.25 for the cascode drain, the class-AB pair and the
resistor body), solving 4 zeta^2 C_G gm_o (gm_c Rd^2 + Rd) = C_L: 14.3 kOhm;
Cd from Rd = 2 |Z(Cd)| at the lower resonance (97 MHz): 0.22 pF (12 x 12 um).
Cd counts as Miller capacitance, so the GBW target takes Cc + Cd. Three more
changes give the gate loops room: the output devices at 2x the swing width, not
2.75x (less gate capacitance: the resonance rises), the PMOS cascodes at
L = 1 um and both cascodes twice as wide (more gm_c and less of their own
capacitance for the current, and the DC gain back), and the tail at 3.4 Ib (GBW
back at the slow corner). Heavier damping was tried and rejected: a smaller
Rd ties each gate to OUT by a resistor and pulls the main loop's output pole at
quiescent current down towards gm_o/C_L (~10 MHz), costing phase margin at the
fast cold corners; zeta is set no higher than the load step needs.

**Margins.** Gain margin and the worst phase margin over every crossing, by the
loop probe (`loop.spice`, margins.ctl; `ol.spice` agrees within 0.4 dB and
0.5 deg). The gain margin counts a loop gain back above 0 dB after the crossover
as no margin (an unstable gate loop inside the main loop shows as such a bump,
its phase passing 0 deg, not -180 deg).

Before (the landed netlist, tests/cases/obuf/obuf_landed.spice, with today's benches):

| corner | PM no load | PM source 1 mA | PM sink 1 mA | GM no load | GM source | GM sink |
|---|---|---|---|---|---|---|
| tt | 73.9 | 81.8 | 78.5 | 9.9 | 8.0 | 3.7 |
| ss_m40_3v0 | 76.5 | 81.2 | 81.8 | 12.8 | 13.3 | 2.5 |
| ss_m40_3v6 | 75.3 | 83.7 | 79.6 | 10.0 | 9.3 | 3.5 |
| ss_125_3v0 | 77.1 | 81.2 | 80.9 | 13.6 | 13.1 | 4.9 |
| ss_125_3v6 | 75.2 | 84.6 | 77.7 | 10.0 | 8.5 | 10.4 |
| ff_m40_3v0 | 72.2 | 79.1 | -11.3 | 9.2 | 6.7 | -2.4 |
| ff_m40_3v6 | 66.2 | 85.0 | 75.3 | 6.0 | 4.0 | 11.8 |
| ff_125_3v0 | 71.1 | 80.0 | 76.2 | 8.7 | 6.0 | 4.7 |
| ff_125_3v6 | 69.3 | 84.2 | 71.3 | 7.7 | 5.1 | 12.8 |
| sf_m40_3v0 | 74.7 | 80.0 | 12.1 | 11.1 | 9.8 | -0.8 |
| sf_m40_3v6 | 71.9 | 83.6 | 77.8 | 7.6 | 6.1 | 3.3 |
| sf_125_3v0 | 75.2 | 80.1 | 79.7 | 11.8 | 9.9 | 3.8 |
| sf_125_3v6 | 72.7 | 84.0 | 75.7 | 8.7 | 6.6 | 10.8 |
| fs_m40_3v0 | 75.1 | 80.5 | 11.7 | 11.3 | 9.9 | -0.7 |
| fs_m40_3v6 | 70.7 | 86.3 | 77.0 | 7.0 | 5.7 | 9.2 |
| fs_125_3v0 | 74.3 | 81.4 | 78.2 | 10.6 | 8.5 | 5.3 |
| fs_125_3v6 | 72.8 | 85.2 | 76.3 | 8.7 | 6.7 | 14.8 |

After (schematic):

| corner | PM no load | PM source 1 mA | PM sink 1 mA | GM no load | GM source | GM sink |
|---|---|---|---|---|---|---|
| tt | 71.9 | 81.2 | 78.3 | 12.3 | 12.1 | 12.6 |
| ss_m40_3v0 | 75.0 | 80.0 | 82.7 | 15.2 | 17.1 | 11.0 |
| ss_m40_3v6 | 73.7 | 83.4 | 79.8 | 12.9 | 13.4 | 11.7 |
| ss_125_3v0 | 75.5 | 80.3 | 81.0 | 15.8 | 16.8 | 13.7 |
| ss_125_3v6 | 74.6 | 86.4 | 77.6 | 13.4 | 12.9 | 18.0 |
| ff_m40_3v0 | 68.3 | 75.3 | 79.4 | 11.1 | 10.4 | 8.9 |
| ff_m40_3v6 | 65.8 | 87.1 | 74.8 | 10.1 | 8.9 | 15.1 |
| ff_125_3v0 | 68.4 | 78.8 | 75.4 | 10.9 | 9.9 | 13.8 |
| ff_125_3v6 | 69.0 | 86.0 | 73.8 | 11.4 | 9.9 | 15.1 |
| sf_m40_3v0 | 71.9 | 77.5 | 81.2 | 13.1 | 13.4 | 10.0 |
| sf_m40_3v6 | 69.8 | 83.0 | 77.5 | 10.8 | 10.6 | 12.0 |
| sf_125_3v0 | 72.8 | 78.6 | 79.2 | 13.6 | 13.5 | 13.1 |
| sf_125_3v6 | 71.9 | 85.6 | 75.8 | 12.1 | 11.2 | 17.8 |
| fs_m40_3v0 | 72.6 | 78.2 | 81.6 | 13.4 | 13.8 | 9.8 |
| fs_m40_3v6 | 69.9 | 88.3 | 76.7 | 11.1 | 10.5 | 16.5 |
| fs_125_3v0 | 72.3 | 80.8 | 77.8 | 12.8 | 12.3 | 14.3 |
| fs_125_3v6 | 72.4 | 87.5 | 76.1 | 12.6 | 11.5 | 17.8 |

Every gain margin is at least 8.9 dB (binding: 6 dB); 10 dB (stretch) is missed
at the cold fast corners (8.9 dB at ff_m40_3v0 sinking, 8.9 dB at ff_m40_3v6
sourcing; post-layout 7.35 dB at ff_m40_3v6 on R+C). Reaching 10 dB wants the
cascoded branch capacitive up to the gate loops' resonance, gm_c ~ 2 pi 100 MHz
x Cc ~ 0.9 mS: five times the cascode current, which the 250 uA Iq does not
have (224 uA today at ff_125_3v0), or a smaller Cc with a smaller gm_in, which
the 80 dB DC gain (2.6 dB of margin at ff_125_3v6) does not allow. The row
stands in the not-yet-met list. Client rows after the change, worst corner
(before): Iq 224.3 uA (230.6), GBW 5.64 MHz (5.88), PM 65.8 deg (66.2), DC gain
82.6 dB (82.3), swing 88.3 mV (63.3), THD -97.9 dB (-98.0).

### After milestone one

The table is fixed at the note (and rows added later at the limits they were
first committed with, spec/frozen.tcl); the circuit moved on within it. The
layout's wiring cost 5 deg of phase margin at ff, -40 C, 3.6 V, and the
cascoded caps cannot grow past the kit's 30 x 30 um, so the PMOS tail went from
3.5 to 3.2 Ib; issue 11 (the gate loops, above) resized the compensation, the
output devices and the cascodes and set the tail to 3.4 Ib. The startup benches
got a 10 GOhm shunt to ground on every node and tighter tolerances: the bias
loop's snap near VDD = 0.7 V stopped the solver at some corners.

## Layout

One cell, 271.1 x 79.6 um = 21571 um^2 (hand estimate 21950 um^2: 4 x the
devices' W L; Magic's box and the GDS stream agree within 0.5 %). From top to
bottom: the VDD rail (Metal5), the PMOS tier (bias, the PMOS input pair, the
summing mirror and cascode rows, the class-AB control, XMPO), a channel of
Metal3 tracks, one per net (A and B on rows of their own, the fold nodes with
free rows beside them, OUT wide), the NMOS tier (bias, the NMOS pair, the
cascode and sink rows, the class-AB control, XMNO), the VSS rail. Left: the
bias rppd and the decoupling caps; right: the damping RCs and the two Miller
caps on a 10 um Metal5 OUT bar. A via area wider than one cut is painted at
the extent of the cut array the GDS writer puts in it: the GDS is the same,
and the kit's Magic DRC, which holds the via surround rules to the via area,
then sees the metal's real surround of the cuts (issue 14: 1,202 boxes before).

- Input pairs: interdigitated common centroid, two rows each (ABBA per row,
  mirrored between the rows), a dummy finger at both ends of each row; the
  summing mirror, cascodes and sinks in matched rows, dummies at the ends.
- Every device group in its own guard ring: P+ tied to VSS around NMOS, N+ to
  VDD around PMOS, wide stacks to the rails. The layout step checks it on the
  drawn geometry (`scripts/ring_check.tcl`: each block's innermost ring of its
  well's polarity, closed, taps along every side, on its rail), because
  neither the kit's DRC (its latch-up rules stop at 6 um from any tap) nor LVS
  sees a ring without taps.
- The port order is the layout's own (VDD VSS INP INN OUT, each pin label's
  index), not read from the netlist: LVS holds the netlist's `.subckt` line to it.
- Current density (`SG13G2_os_process_spec.pdf`, 2.15 "Maximum Current
  Densities", 11 years at 105 C): Metal2..Metal5 2 mA/um (w > 0.3 um),
  TopMetal1 15 mA/um, Via2..Via4 0.4 mA a cut, TopVia1 1.4 mA. The design
  current is 2.2 mA (2 mA into 2 kOhm at the rails plus 20 pF x ~5.5 V/us):
  OUT, VDD and VSS run 1.2 um wide on Metal3..Metal5 (2.40 mA), output straps
  2 um, via groups of 9 cuts (6 needed). `make width` checks it on the GDS
  (`scripts/metal_width.tcl`), and shows the check bites: 2.40 mA passes, 2.41 mA fails.

| sign-off | result |
|---|---|
| KLayout DRC, full deck, --no_density | 0 errors |
| Magic DRC (the kit's deck, drc(full)), second engine | 0 errors; 10 MIM.e boxes on the caps' own top-plate tabs, where Magic's deck is stricter than the written rule (spec/drc_magic.tcl) |
| KLayout LVS | match, 61/61 devices (the deck's merged count), no warnings, no parameter mismatch; ports in the layout's order |
| Netgen | circuits match uniquely, no property errors |
| metal width at 2.2 mA | pass |

## Before and after layout

View c is the C-only extraction, flat, each device's fingers merged into one
instance (63 instances simulate as fast as the schematic; the hierarchical C
view with 241 finger instances gave the same loop figures at tt within 0.1 %
GBW, 0.2 deg and 0.1 dB); view rc is the R+C extraction, flat, every finger
apart (~8x slower than the schematic). Each is extracted on the nominal wiring
and on the kit's hrhc and lrlc corners, and each corner runs on its own wiring
(spec/corners.tcl: hrhc at ss and sf/fs hot, lrlc at ff, nominal at tt and
sf/fs cold). The C view runs the post-layout rows' benches at all 17 corners
and the offset and THD Monte Carlo at tt. The R+C view runs each binding row's
bench at tt, at the speed extremes (ss_125_3v0, ff_m40_3v6) and where a row it
feeds is worst before layout: `scripts/pexcorners.tcl` reads those corners from
the pre-layout run when postsim starts (ring, whose figure sits at the
simulator's floor, also runs where the gain margin is least). The checker holds
each `*_pex` row where its bench ran, and fails a complete run whose extracted
views did not run at a binding row's pre-layout worst corner.
`runs/obuf/prepost.md` has every figure and its shift. The binding rows at the
R+C corners (- : the bench does not run on R+C there):

| corner (wiring) | Iq uA sch/c/rc | DC gain dB | GBW MHz | PM deg | swing mV | THD dB |
|---|---|---|---|---|---|---|
| tt (nom) | 166.0 / 166.0 / 166.3 | 95.8 / 95.8 / 96.0 | 8.37 / 8.28 / 8.28 | 71.9 / 67.6 / 67.2 | 57.5 / 57.5 / 71.8 | -111.4 / -111.0 / -109.8 |
| ss_125_3v0 (hrhc) | 191.4 / 191.4 / 191.3 | 95.6 / 95.6 / 95.8 | 5.65 / 5.52 / 5.45 | 75.5 / 71.9 / 71.7 | 81.5 / 81.5 / 102.0 | -105.6 / -105.2 / -103.5 |
| ss_125_3v6 (hrhc) | 180.0 / 180.0 / - | 89.8 / 89.8 / - | 6.58 / 6.49 / - | 74.6 / 71.1 / - | 88.3 / 88.3 / 113.2 | -103.5 / -103.1 / - |
| ff_m40_3v0 (lrlc) | 151.6 / 151.5 / - | 95.9 / 95.9 / 96.0 | 10.29 / 10.18 / 10.17 | 68.3 / 63.3 / 62.9 | 40.2 / 40.2 / - | -114.5 / -114.1 / - |
| ff_m40_3v6 (lrlc) | 143.0 / 143.0 / 143.3 | 92.1 / 92.1 / 92.2 | 11.62 / 11.44 / 11.47 | 65.8 / 61.8 / 61.5 | 44.7 / 44.7 / 55.8 | -108.6 / -108.3 / -107.6 |
| ff_125_3v0 (lrlc) | 224.3 / 224.3 / 224.9 | 92.3 / 92.3 / - | 9.68 / 9.58 / - | 68.4 / 64.1 / - | 71.7 / 71.7 / - | -102.6 / -102.5 / - |
| ff_125_3v6 (lrlc) | 217.8 / 217.7 / - | 82.6 / 82.6 / 82.7 | 9.59 / 9.44 / 9.46 | 69.0 / 65.7 / 65.4 | 78.6 / 78.6 / - | -97.9 / -97.9 / -97.4 |

| corner | gain margin dB sch/c/rc | PM at +-1 mA deg | ring mV |
|---|---|---|---|
| tt | 12.09 / 9.62 / 9.57 | 78.3 / 75.3 / 75.0 | 1.2e-05 / 2.7e-05 / 2.7e-05 |
| ss_125_3v0 | 13.71 / 12.71 / 12.47 | 80.3 / 76.4 / 75.9 | 2.4e-05 / 4.0e-05 / 3.6e-05 |
| ss_125_3v6 | 12.95 / 10.56 / - | 77.6 / 74.5 / - | 4.0e-05 / 7.7e-05 / 8.4e-05 |
| ff_m40_3v0 | 8.89 / 8.39 / 8.35 | 75.3 / 70.2 / 69.7 | 2.5e-06 / 5.9e-06 / 5.2e-06 |
| ff_m40_3v6 | 8.92 / 7.49 / 7.48 | 74.8 / 71.4 / 70.9 | 2.2e-06 / 5.6e-06 / 5.7e-06 |
| ff_125_3v6 | 9.90 / 8.48 / 8.46 | 73.7 / 70.6 / 70.2 | 5.0e-06 / 1.1e-05 / - |

Wiring costs 3 to 5 deg of phase margin and 1 to 2.5 dB of gain margin (most
of it on the output gates A and B); the output path's resistance adds 11 to
25 mV of swing headroom in R+C (the most on the hrhc wiring: 113.2 mV at
ss_125_3v6 against 150). The high-R, high-C wiring at ss_125_3v0 takes GBW
from 5.50 (nominal wiring, issue 11) to 5.45 MHz on R+C; the low-R, low-C wiring
at ff_m40_3v6 is the kind side for stability: its gain margin, 7.48 dB on R+C,
is 0.12 dB better than on the hrhc wiring (measured, issue 14). The
post-layout Monte Carlo at tt (50 draws, view c): offset sigma 1.40 mV
against 1.29 mV before (the extracted view orders the devices, and so the
draws, differently); THD under mismatch -62.7 dB against -62.4 dB before (a
stretch miss, listed). The merged C view's devices carry their schematic names
(scripts/pex_names.tcl matches them by model, terminals, L and total width), so
the Pelgrom sum, which reads XMN1, XMP1, XMN7 and XMP7, runs on it too: 1.18 mV
against the Monte Carlo's 1.40 mV at c/tt (1.18 against 1.29 before layout).
gmcm reads the input devices' gm by name and does not
run on the extracted views.

## Planted faults

| fault | change (scripted, in a run folder) | caught by |
|---|---|---|
| fault_spec_wpo | XMPO width / 4 in the netlist | spec check: swing misses, high side (278 mV at ss_125_3v0) |
| fault_spec_ring | the damping cap XCDB of the NMOS output gate removed | spec check: ring (519 mV at ff_m40_3v0, 600 mV at ss_m40_3v0) and gain_margin (-5.4 and -2.1 dB) miss |
| fault_spec_landed | the netlist landed before issue 11 (tests/cases/obuf/obuf_landed.spice) | spec check: ring (186 mV) and gain_margin (-2.4 dB) miss at ff_m40_3v0 |
| fault_drc_spacing | a 2 um stretch of the INP track (a drawn wire) dragged to 0.15 um from the INN track | KLayout DRC: M3.b |
| fault_lvs_miller_open | XCMA's TopMetal1 tab cut | KLayout LVS mismatch, counts equal |
| fault_pex_miller_open | the same cut, extracted, loop bench at tt | spec check: pm_pex misses (PM 36.9 deg) |
| fault_lvs_short | OUT shorted to vbpab (gates of XMP11/XMP12) | KLayout LVS mismatch, counts equal |
| fault_lvs_finger_drop | one XMPO finger dropped (76.5 um of 85) | KLayout LVS: a W mismatch (lvsdb status W), counts equal |
| fault_width_neck | the OUT track necked to 0.4 um | metal_width: narrow OUT Metal3 at the neck |
| fault_ring_taps | the tap contacts along the top of block NO's P+ ring (round XMNO) removed, diffusion and Metal1 filled back: closed, on VSS, no tap on that side | the ring check: "NO.ring1 (P+) too few taps: top side" (8.12 um without one: `make -C blocks/obuf fault_ring_taps` at be366f7) |
| fault_lvs_ports | INP and INN swapped in a copy of the netlist's `.subckt` line (the layout as drawn) | LVS: both engines match by name, the port order does not (`lvs_ports 0`) |
| fault_lvs_w_past, fault_lvs_l_past | the first device's W, then its L, x1.012 in a copy of the netlist: just past the Netgen setup's 1 % | LVS: both engines flag the parameter |

## Runner speed

`scripts/runbench.tcl` used to run its jobs nearly one after another: a run was
launched as `sh -c "cd dir && exec ngspice ... > log"`, so the pipe to the shell
closed as soon as ngspice started, the runner saw EOF at once, and its
(blocking) close then waited on that oldest run while the other slots sat idle.
Now the shell keeps the pipe until ngspice exits and then reports, so EOF means
"done". `make runner-speed` runs the same runs with 1 job and with nproc jobs in
one invocation. On 2 cores (`taskset -c 0,1`): every bench of this buffer at tt,
ss_125_3v0 and ff_m40_3v6, 78 runs, 351.6 s against 197.3 s, a speed-up of
1.78, 0.89 x jobs (the Monte Carlo runs, 50 to 80 s each, leave a core idle at
the end); on the small form's 42 runs it was 20.4 s against 10.7 s, 0.96 x jobs
(before the fix: 12.6 s against 11.4 s on 24 runs, 0.55 x jobs).
