# obuf: OPRAIL 3.3 V rail-to-rail class-AB output buffer

![obuf layout](obuf.png)

The buffer of the statement of work (requirements 1 and 2): a complementary
input pair with constant-gm control, a folded-cascode summing stage, a floating
class-AB output control and cascoded Miller compensation with cap_cmim, driving
2 kOhm || 20 pF at 3.3 V. The netlist is written by `size.tcl` (sizing as code);
the milestone-one note [milestone-1.md](milestone-1.md) fixed the spec table.
Laid out whole (242 x 80 um), DRC clean, LVS match, extracted (C and R+C) and
re-simulated at tt and the four extreme corners: every binding row is met
before and after layout; the not-yet-met list holds no obuf row.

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
  cap the kit's generator draws); a damping RC at each
  gate (XRDA/XCDA, XRDB/XCDB: 13 kOhm, 0.1 pF to OUT) for the local loop of
  each output gate through its cascode, which rang at 1 mA of load without it.
- **Dummies.** The matched arrays of the layout end in dummy fingers; the
  netlist lists them (XDUM*, every terminal on the rail) so LVS sees them.

### Devices by role (netlist/obuf.spice, written by size.tcl)

| role | devices | W/L (um), fingers |
|---|---|---|
| beta multiplier | XMB1, XMB2; XMB3, XMB4; XRB | 20/1 ng2, 80/1 ng8; 4/2; rppd 1/49 |
| start-up | XMS1; XMS2; XMS3 | 0.5/50; 20/1 ng2; 1/2 |
| sink reference | XMB5; XMB6 | 4/2; 24/3 ng4 |
| cascode gates | XMNbcs, XMPbc, XRPC; XMPbcs, XMNbc, XRNC | 24/3, 34/1.5, rppd 0.5/88; 4/2, 11/2, rppd 0.5/95 |
| class-AB stacks | XMNabs, XMPd1, XMPd2; XMPabs, XMNd1, XMNd2 | 12/3, 3.18/0.5, 1.5/1; 2/2, 0.85/0.5, 0.7/1 |
| switch reference | XMPrs; XMNr1, XMNr2 | 2/2; 5/1 |
| PMOS tail, pair | XMP5; XMP1, XMP2 | 13/2 ng2; 240/1 ng24 |
| current switch | XMP6; XMN6, XMN5 | 20/1 ng2; 8/2, 6.5/2 ng2 |
| NMOS pair | XMN1, XMN2 | 120/1 ng12 |
| top mirror, cascodes | XMP7, XMP8; XMP9, XMP10 | 36/1 ng4; 120/1.5 ng12 |
| sinks, cascodes | XMN7, XMN8; XMN9, XMN10 | 84/3 ng14; 40/2 ng4 |
| floating source, class-AB control | XMP11, XMN11; XMP12, XMN12 | 4/1, 2/1 |
| output | XMPO; XMNO | 120/0.5 ng12; 32/0.5 ng4 |
| compensation | XCMA, XCMB; XRDA, XCDA, XRDB, XCDB | cmim 30x30; rppd 1/50, cmim 8x8 |
| bias decoupling | XCDP, XCDN | cmim 10x10 |
| dummies | XDUMN0p5, XDUMN1, XDUMN2, XDUMN3, XDUMP0p5, XDUMP1, XDUMP1p5 | a finger at each row end |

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
bench/*.spice        ngspice benches (below)
spec.tcl             the spec table (data); xcheck.tcl: each figure and its second method (data)
obuf.png             the layout (make png)
Makefile             make help
```

## Targets

```sh
make -C blocks/obuf size       # rewrite the netlist in runs/obuf/size, compare; hand vs tt simulation
make -C blocks/obuf sim        # every bench at every corner (17), Monte Carlo at tt: runs/obuf/sim/sch/
make -C blocks/obuf layout     # Magic: runs/obuf/layout/obuf.{mag,gds}, area.txt
make -C blocks/obuf drc        # kit KLayout DRC, full deck, --no_density only
make -C blocks/obuf lvs        # kit KLayout LVS (device counts, parameters) and Netgen
make -C blocks/obuf width      # the load current's wiring against the kit's current-density rules
make -C blocks/obuf pex        # Magic extraction: obuf_c.spice, obuf_rc.spice (flat R+C)
make -C blocks/obuf postsim    # every bench on both extracted views at the five post-layout corners
make -C blocks/obuf check      # spec table and the not-yet-met list: runs/obuf/report.md
make -C blocks/obuf xcheck     # every figure against its second method: runs/obuf/xcheck.md
make -C blocks/obuf prepost    # before and after layout, side by side: runs/obuf/prepost.md
make -C blocks/obuf faults     # the planted faults, each must be caught
make -C blocks/obuf signoff CORNERS=tt
```

## Benches (one result line per figure)

| bench | measures | second method |
|---|---|---|
| op | Iq, unity gain at VDD/2 | iqtran: supply current late in a transient from 0 V |
| loop | loop gain by double injection: DC gain, GBW, PM; the same at +-1 mA load (pm_load) | ol: open loop, the loop closed for DC only |
| ring | late peak-to-peak after a kick at +-1 mA (local-loop stability) | loadstep's late window |
| swing | headroom to each rail into 2 kOhm, open loop, 100 mV overdrive | swingcl: closed-loop gain of -10 driven past the rails |
| thd | 1 kHz, 2.5 Vpp, unity gain, 2 kOhm || 20 pF, coherent DFT bins | thdfft: ngspice fft on 4 periods |
| psrr, cmrr | 1 kHz, closed loop | ol: ratios of open-loop gains |
| noise | input-referred at 1 kHz (.noise) | noisesum: hand sum of device noise |
| gmcm | gm of both pairs over 0..VDD (gm spread) | gmcm_fd: finite differences on copies |
| mc | offset, 50 draws, seed 12 (tt) | pelgrom: kit coefficients and the op's gm |
| thdmc | THD under mismatch, 50 draws, seed 21 (tt) | thdqs: quasi-static THD on the same draws |
| loadstep | 0 -> 1 mA -> 0: droop, settling, regulation | loadstep_ss (droop, linear), loadstep_tr (settling) |
| linestep | 0.3 V supply step: output deviation | linestep_ss (linear, both edges) |
| startup | VDD from 0 in 1 us and in 1 ms: time to within 10 mV of VDD/2 | startup_iq: supply current |

Every bench includes `spec/meta.inc` and ends with `spec/meta.ctl` (the
corner it ran at, held against the corner table by the checker). The
tolerances and the worst disagreement seen are in `xcheck.tcl`.

## Hand analysis against simulation (tt)

`make size` prints it; the milestone note has it with the reasons for the gaps.

| quantity | hand | simulated |
|---|---|---|
| quiescent current | 172 uA | 167 uA |
| DC loop gain | 87.3 dB | 95.8 dB |
| GBW | 7.64 MHz | 8.55 MHz |
| phase margin | 77.9 deg | 73.9 deg |
| swing (hand at ss 125 C 3.0 V) | 58 mV | 40 mV at tt, 63 mV worst |
| THD | -99 dB | -113 dB |
| gm spread | 8.4 % | 8.5 % |
| offset sigma | 1.80 mV | 1.52 mV |
| noise at 1 kHz | 205 nV/rtHz | 123 nV/rtHz |
| start-up | 0.14 us | 0.14 us |
| THD under mismatch | -59.4 dB | -60.8 dB |

## Worst corner (schematic, 17 corners)

| row | limit | worst | at | margin |
|---|---|---|---|---|
| iq | <= 250 uA | 230.6 uA | ff_125_3v0 | 19.4 uA (8 %) |
| dc_gain | >= 80 dB | 82.3 dB | ff_125_3v6 | 2.3 dB |
| gbw | >= 5 MHz | 5.88 MHz | ss_125_3v0 | 0.88 MHz (18 %) |
| pm | >= 55 deg | 66.2 deg | ff_m40_3v6 | 11.2 deg |
| swing | <= 150 mV | 63.3 mV | ss_125_3v6 | 86.7 mV (58 %) |
| thd | <= -66 dB | -98.0 dB | ff_125_3v6 | 32 dB |
| ring (ours) | <= 1 mV | 1.3e-7 mV | sf_m40_3v0 | stable |
| pm_load (stretch) | >= 45 deg | 71.3 deg | ff_125_3v6 | |
| vos_sigma (stretch, tt) | <= 2 mV | 1.52 mV | tt | |
| thd_mc (stretch, tt) | <= -66 dB | -60.8 dB | tt | miss |
| gm_spread (stretch) | <= 15 % | 11.5 % | ff_m40_3v6 | |
| psrr, cmrr (stretch) | >= 60 dB | 82.2, 81.7 dB | ss_125_3v0, sf_125_3v6 | |
| noise (stretch) | <= 200 nV/rtHz | 221 | fs_125_3v6 | miss |
| load_droop, load_settle (stretch) | <= 700 mV, 1 us | 171 mV, 0.17 us | ss_125_3v0, ss_m40_3v0 | |
| line_dev (stretch) | <= 10 mV | 3.76 mV | ss_125_3v0 | |
| startup (stretch) | <= 10 us | 0.33 us | ss_m40_3v0 | |

The full table by corner is `runs/obuf/report.md` after `make check`. The
stretch misses: thd_mc (the pairs would need 3.3 times their gate area, see
the note) and noise at the hot 3.6 V corners (flicker of the NMOS pair, sinks
and mirror; the devices would need ~4.5 times their area for 100 nV/rtHz).

### After milestone one

The table is fixed at the note; the circuit moved on within it. The layout's
wiring cost 5 deg of phase margin at ff, -40 C, 3.6 V, and the cascoded caps
cannot grow past the kit's 30 x 30 um, so the PMOS tail went from 3.5 to 3.2 Ib
(gm_in and GBW 8 % lower): post-layout PM 60.9 deg and GBW 5.79 MHz at their
worst corners. The startup benches got a 10 GOhm shunt to ground on every node
and tighter tolerances: the bias loop's snap near VDD = 0.7 V stopped the
solver at some corners.

## Layout

One cell, 242.1 x 80.3 um = 19456 um^2 (hand estimate 20240 um^2: 4 x the
devices' W L; Magic's box and the GDS stream agree within 0.5 %). From top to
bottom: the VDD rail (Metal5), the PMOS tier (bias, the PMOS input pair, the
summing mirror and cascode rows, the class-AB control, XMPO), a channel of
Metal3 tracks, one per net (A and B on rows of their own, the fold nodes with
free rows beside them, OUT wide), the NMOS tier (bias, the NMOS pair, the
cascode and sink rows, the class-AB control, XMNO), the VSS rail. Left: the
bias rppd and the decoupling caps; right: the damping RCs and the two Miller
caps on a 10 um Metal5 OUT bar.

- Input pairs: interdigitated common centroid, two rows each (ABBA per row,
  mirrored between the rows), a dummy finger at both ends of each row; the
  summing mirror, cascodes and sinks in matched rows, dummies at the ends.
- Every device group in its own guard ring: P+ tied to VSS around NMOS, N+ to
  VDD around PMOS, wide stacks to the rails.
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
| KLayout LVS | match, 62/62 devices (the deck's merged count), no warnings, no parameter mismatch |
| Netgen | circuits match uniquely, no property errors |
| metal width at 2.2 mA | pass |

## Before and after layout

Every bench on both extracted views (C only, and R+C flattened) at tt and the
four extreme corners; `runs/obuf/prepost.md` has every figure and its shift.
The binding rows (iq, dc_gain, gbw, pm, swing, thd as `*_pex`):

| corner | Iq uA sch/c/rc | DC gain dB | GBW MHz | PM deg | swing mV | THD dB |
|---|---|---|---|---|---|---|
| tt | 167.4 / 167.4 / 167.7 | 95.8 / 95.8 / 96.0 | 8.55 / 8.58 / 8.58 | 73.9 / 70.9 / 70.4 | 40.1 / 40.1 / 52.7 | -112.8 / -112.4 / -111.4 |
| ss_125_3v0 | 197.2 / 197.2 / 197.7 | 95.7 / 95.7 / 95.9 | 5.88 / 5.81 / 5.79 | 77.1 / 75.1 / 74.7 | 57.6 / 57.6 / 68.0 | -109.5 / -109.0 / -107.9 |
| ff_m40_3v6 | 139.9 / 139.9 / 140.0 | 94.7 / 94.8 / 94.9 | 12.5 / 12.5 / 12.6 | 66.2 / 61.6 / 60.9 | 30.8 / 30.8 / 45.3 | -110.6 / -110.3 / -109.3 |
| sf_125_3v6 | 201.8 / 201.7 / 202.1 | 88.9 / 88.9 / 89.1 | 8.39 / 8.40 / 8.42 | 72.7 / 69.9 / 69.4 | 59.4 / 59.4 / 73.4 | -103.9 / -103.7 / -102.9 |
| fs_125_3v6 | 193.7 / 193.7 / 193.9 | 85.7 / 85.8 / 85.9 | 8.04 / 8.01 / 8.03 | 72.8 / 70.2 / 69.8 | 56.0 / 56.0 / 70.1 | -101.6 / -101.4 / -100.7 |

Wiring costs 3 to 5 deg of phase margin (most of it on the output gates A and
B); the output path's resistance adds 10 to 15 mV of swing headroom in R+C.
The post-layout offset Monte Carlo at tt (50 draws, seed 12): 1.21 mV (c),
1.18 mV (rc) against 1.52 mV before (the extracted views order the devices,
and so the draws, differently). gmcm reads the input devices' gm by name and
does not run on the extracted views (the layout splits them into finger units).

## Planted faults

| fault | change (scripted, in a run folder) | caught by |
|---|---|---|
| fault_spec_wpo | XMPO width / 4 in the netlist | spec check: swing misses, high side (206 mV at ss_125_3v0) |
| fault_drc_spacing | a Metal3 piece 0.15 um from the INP track | KLayout DRC: M3.b |
| fault_lvs_miller_open | XCMA's TopMetal1 tab cut | KLayout LVS mismatch, counts equal |
| fault_pex_miller_open | the same cut, extracted, loop bench at tt | spec check: pm_pex misses (PM -3.6 deg) |
| fault_lvs_short | OUT shorted to vbpab (gates of XMP11/XMP12) | KLayout LVS mismatch, counts equal |
| fault_lvs_finger_drop | one XMPO finger dropped (110 um of 120) | KLayout LVS: a W mismatch (lvsdb status W), counts equal |
| fault_width_neck | the OUT track necked to 0.4 um | metal_width: narrow OUT Metal3 at the neck |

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
