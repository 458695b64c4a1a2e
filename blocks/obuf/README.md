# obuf: OPRAIL 3.3 V rail-to-rail class-AB output buffer

The buffer of the statement of work (requirements 1 and 2): a complementary
input pair with constant-gm control, a folded-cascode summing stage, a floating
class-AB output control and cascoded Miller compensation with cap_cmim, driving
2 kOhm || 20 pF at 3.3 V. The netlist is written by `size.tcl` (sizing as code);
the milestone-one note [milestone-1.md](milestone-1.md) fixed the spec table.
Schematic level: the layout is issue 7 (the physical flow runs on `ota2` until then).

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
  above A) and XCMB (OUT to fn2, above B), 1.37 pF each; a damping RC at each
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
| class-AB stacks | XMNabs, XMPd1, XMPd2; XMPabs, XMNd1, XMNd2 | 12/3, 3.18/0.5, 1.5/1; 2/2, 0.85/0.5, 0.8/1 |
| switch reference | XMPrs; XMNr1, XMNr2 | 2/2; 5/1 |
| PMOS tail, pair | XMP5; XMP1, XMP2 | 14/2 ng2; 240/1 ng24 |
| current switch | XMP6; XMN6, XMN5 | 20/1 ng2; 8/2, 6.5/2 ng2 |
| NMOS pair | XMN1, XMN2 | 120/1 ng12 |
| top mirror, cascodes | XMP7, XMP8; XMP9, XMP10 | 34/1 ng4; 120/1.5 ng12 |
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
bench/*.spice        ngspice benches (below)
spec.tcl             the spec table (data); xcheck.tcl: each figure and its second method (data)
Makefile             make help
```

## Targets

```sh
make -C blocks/obuf size       # rewrite the netlist in runs/obuf/size, compare; hand vs tt simulation
make -C blocks/obuf sim        # every bench at every corner (17), Monte Carlo at tt: runs/obuf/sim/sch/
make -C blocks/obuf check      # spec table and the not-yet-met list: runs/obuf/report.md
make -C blocks/obuf xcheck     # every figure against its second method: runs/obuf/xcheck.md
make -C blocks/obuf faults     # planted faults (fault_spec_wpo: output PMOS width / 4 must miss swing)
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

`make size` prints it; the milestone note has the table with the reasons.

| quantity | hand | simulated |
|---|---|---|
| quiescent current | 173 uA | 166 uA |
| DC loop gain | 87.8 dB | 96.1 dB |
| GBW | 8.25 MHz | 9.12 MHz |
| phase margin | 77 deg | 73.2 deg |
| swing (hand at ss 125 C 3.0 V) | 58 mV | 40 mV at tt, 63 mV worst |
| THD | -100 dB | -113 dB |
| gm spread | 8.9 % | 9.1 % |
| offset sigma | 1.71 mV | 1.43 mV |
| noise at 1 kHz | 197 nV/rtHz | 116 nV/rtHz |
| THD under mismatch | -59.4 dB | -60.8 dB |

## Worst corner (schematic, 17 corners)

| row | limit | worst | at | margin |
|---|---|---|---|---|
| iq | <= 250 uA | 227.3 uA | ff_125_3v0 | 22.7 uA (9 %) |
| dc_gain | >= 80 dB | 81.6 dB | ff_125_3v6 | 1.6 dB |
| gbw | >= 5 MHz | 6.17 MHz | ss_125_3v0 | 1.17 MHz (23 %) |
| pm | >= 55 deg | 63.6 deg | ff_m40_3v6 | 8.6 deg |
| swing | <= 150 mV | 63.3 mV | ss_125_3v6 | 86.7 mV (58 %) |
| thd | <= -66 dB | -96.7 dB | ff_125_3v6 | 30.7 dB |
| ring (ours) | <= 1 mV | 1.3e-7 mV | sf_m40_3v0 | stable |
| pm_load (stretch) | >= 45 deg | 70.8 deg | ff_125_3v6 | |
| vos_sigma (stretch, tt) | <= 2 mV | 1.43 mV | tt | |
| thd_mc (stretch, tt) | <= -66 dB | -60.8 dB | tt | miss |
| gm_spread (stretch) | <= 15 % | 12.2 % | ff_m40_3v6 | |
| psrr, cmrr (stretch) | >= 60 dB | 82.7, 80.5 dB | ss_125_3v0, ff_125_3v6 | |
| noise (stretch) | <= 200 nV/rtHz | 211.9 | fs_125_3v6 | miss |
| load_droop, load_settle (stretch) | <= 700 mV, 1 us | 174 mV, 0.19 us | ss_125_3v0, ss_m40_3v0 | |
| line_dev (stretch) | <= 10 mV | 3.56 mV | ss_125_3v0 | |
| startup (stretch) | <= 10 us | 0.35 us | ss_m40_3v0 | |

The full table by corner is `runs/obuf/report.md` after `make check`. The
post-layout rows (`*_pex`), `drc` and `lvs` stand in `spec/not-yet-met.txt`
until the layout (issue 7). The stretch misses: thd_mc (the pairs would need
3.3 times their gate area, see the note) and noise at the hot 3.6 V corners
(flicker of the NMOS pair, sinks and mirror).

## Runner speed

`scripts/runbench.tcl` used to run its jobs nearly one after another: a run was
launched as `sh -c "cd dir && exec ngspice ... > log"`, so the pipe to the shell
closed as soon as ngspice started, the runner saw EOF at once, and its
(blocking) close then waited on that oldest run while the other slots sat idle.
Now the shell keeps the pipe until ngspice exits and then reports, so EOF means
"done". `make runner-speed` runs the same runs with 1 job and with nproc jobs in
one invocation: on 2 cores (`taskset -c 0,1`), 42 runs (14 benches x 3
corners of the small form), 20.4 s and 10.7 s, a speed-up of 1.91, 0.96 x jobs
(was 12.6 s against 11.4 s on 24 runs, 0.55 x jobs).
