# obuf: 3.3 V output buffer (small form)

![obuf layout](obuf.png)

The spine of OPRAIL's output buffer: a two-stage Miller op amp carried through
every sign-off step. PMOS input pair (MP1/MP2, 40/1 um) with NMOS mirror load,
NMOS common-source second stage (MN7) with a PMOS current-source load (MP6),
Miller capacitor of cap_cmim (30 x 30 um, ~1.37 pF) with an rppd nulling
resistor (~6.2 kOhm), bias from an rppd beta multiplier (constant gm, ~13 uA)
with a start-up leg. 17 devices, 88.4 x 31.9 um. It does not yet have the
complementary input pair, the class-AB output or the gain the full table asks
for: see the not-yet-met rows below.

## Pins

| pin | what |
|---|---|
| VDD | 3.3 V supply |
| VSS | ground |
| INP | non-inverting input |
| INN | inverting input |
| OUT | output (2 kOhm || 20 pF) |

## Folder

```
netlist/obuf.spice   hand-written netlist (the one source; CDL for LVS is made from it)
bench/*.spice        ngspice benches: op loop swing thd psrr cmrr noise mc, and the second
                     methods ol iqtran swingcl thdfft pelgrom noisesum
layout/obuf.tcl      Magic layout script (kit generators, procs, generated pin labels)
spec.tcl             the spec table (data)
xcheck.tcl           each figure paired with its second method, tolerance and why (data)
hand.tcl             hand analysis from the netlist sizes, beside the simulation
Makefile             make help
```

## Targets

```sh
make -C blocks/obuf sim          # benches at CORNERS (tt ss ff), runs/obuf/sim/sch/<corner>/
make -C blocks/obuf hand         # hand analysis vs typical simulation
make -C blocks/obuf layout       # Magic: runs/obuf/layout/obuf.{mag,gds}, area.txt
make -C blocks/obuf drc          # kit KLayout DRC, full deck, --no_density only
make -C blocks/obuf lvs          # kit KLayout LVS vs CDL from the netlist, device counts
make -C blocks/obuf pex          # Magic extraction: obuf_c.spice, obuf_rc.spice (flat R+C)
make -C blocks/obuf postsim      # the benches on both extracted views
make -C blocks/obuf check        # spec table, not-yet-met list: runs/obuf/report.md
make -C blocks/obuf xcheck       # each figure against its second method: runs/obuf/xcheck.md
make -C blocks/obuf faults       # planted faults, each must be caught
make -C blocks/obuf signoff CORNERS=tt
```

Corners (`spec/corners.tcl`): tt = mos_tt, res_typ, cap_typ, 27 C, 3.3 V;
ss = mos_ss, res_wcs, cap_wcs, 125 C, 3.0 V; ff = mos_ff, res_bcs, cap_bcs, -40 C, 3.6 V.
Views: sch = hand-written netlist, c = Magic C extraction, rc = Magic R+C extraction (flattened).

## Benches

- op: quiescent current, unity gain, input and load at VDD/2.
- loop: loop gain by Middlebrook double injection at the feedback point (a probe
  source in series and a current injected there; two AC runs), so the loop is
  never broken: DC gain, crossover, phase margin.
- swing: open loop, +-100 mV overdrive, 2 kOhm to VDD/2: headroom to each rail.
- thd: 1 kHz, 2.5 Vpp, unity gain, 2 kOhm || 20 pF; two whole periods after one
  settling period, resampled uniformly, harmonics as single DFT bins (coherent).
- psrr, cmrr (closed-loop method), noise (.noise, input-referred): at 1 kHz.
- mc: input offset under the kit's local mismatch sections, 30 draws, seed 12.

A run whose operating point fell back to "Transient op" (or failed in any other
way) is a failed run and a miss, never a number. Every bench includes
`spec/meta.inc` and ends with `spec/meta.ctl`: it writes the temperature the
simulator used (a tc1 resistor), the supply it measured, and parameters that
only the loaded MOS, RES and CAP sections define; the checker holds them
against `spec/corners.tcl` and the kit's corner libraries, so a bench at
another corner is a failed run. The THD bench also writes the frequency and
amplitude it read off its own input (`tests/brief.tcl` holds them to the
brief's 1 kHz and 2.5 Vpp).

## Second methods (cross-checks)

Each figure of the spec table is measured again by an independent method on
the schematic view at every corner CI runs, and `make xcheck` fails when a pair
disagrees beyond its tolerance (tolerances and reasons in `xcheck.tcl`, each well
under a factor of 2):

| figure | primary | second method | tolerance |
|---|---|---|---|
| Iq | op | iqtran: supply current averaged late in a transient from a 0 V start (uic, VDD ramp 10 us) | 2 % |
| DC gain, GBW, PM | loop: double injection | ol: open loop, loop closed for DC only (1 GH / 1 F) | 0.5 dB, 5 %, 2 deg |
| PSRR, CMRR | closed loop | ol: ratio of open-loop gains A_dm/A_vdd, A_dm/A_cm at 1 kHz | 1 dB |
| swing high, low | open loop, 100 mV overdrive | swingcl: closed-loop inverting gain of 10 driven past both rails, INP at mid | 10 mV |
| THD | DFT bins, 2 periods | thdfft: ngspice fft, 4 periods, another step | 1 dB |
| offset sigma | 30-draw MC | pelgrom: kit mismatch coefficients (read from the kit's file) and the op's gm | 25 % |
| noise at 1 kHz | .noise | noisesum: pair and load devices simulated alone at their bias, summed by hand | 10 % |
| area | Magic's box | the GDS stream read by `scripts/gds_bbox.tcl` | 2 % |

From the last run (tt / ss / ff, primary vs second): Iq 193.3/201.5/205.9 uA
both; DC gain 45.6/43.5/47.2 dB both; GBW 10.66/7.97/14.12 vs
10.68/7.98/14.15 MHz; PM 67.5/71.2/63.6 vs 67.7/71.3/63.7 deg; swing high
1393/1232/1528 vs 1394/1232/1528 mV; swing low 85.3/134.2/59.3 vs
82.8/128.2/58.2 mV; THD -9.67/-9.85/-9.83 dB both; offset sigma
3.31/3.32/3.28 vs 3.29/3.26/3.26 mV; PSRR 93.5/81.7/101.6 vs 93.4/81.6/101.6 dB;
CMRR 83.9/77.3/86.6 vs 83.8/77.2/86.5 dB; noise 325.5/400.7/266.6 nV/rtHz both;
area 2822 vs 2792 um^2 (Magic's box is 0.16 x 0.28 um larger than the drawn
shapes). The THD pair agrees, but both measure hard clipping (the class-A
output cannot source 2.5 Vpp into 2 kOhm): it confirms the clipping, not a
distortion figure.

## Runner speed

`scripts/runbench.tcl` used to run its jobs nearly one after another: a run was
launched as `sh -c "cd dir && exec ngspice ... > log"`, so the pipe to the shell
closed as soon as ngspice started, the runner saw EOF at once, and its
(blocking) close then waited on that oldest run while the other slots sat idle.
Now the shell keeps the pipe until ngspice exits and then reports, so EOF means
"done". `make runner-speed` runs the same 42 runs (14 benches x 3 corners) with
1 job and with nproc jobs in one invocation: on 2 cores (`taskset -c 0,1`)
20.4 s and 10.7 s, a speed-up of 1.91, 0.96 x jobs (was 12.6 s against 11.4 s
on 24 runs, 0.55 x jobs).

## Planted faults

| fault | change (scripted, in a run folder) | must be caught by |
|---|---|---|
| fault_drc_spacing | a Metal3 piece 0.15 um from the INP track | KLayout DRC (M3.b) |
| fault_lvs_miller_open | the TopMetal1 tab from the Miller cap to its net cut | KLayout LVS mismatch |
| fault_spec_cc | Miller cap width cut 4x in the netlist | spec check, row pm |

The statement of work also names "output PMOS width cut by 4x, fails swing": the
swing row already misses in this class-A form, so that fault cannot be told
apart yet; it joins the faults when the class-AB output meets swing.

## Hand analysis against simulation (tt)

`make hand` prints it; from the last run:

| quantity | predicted | simulated |
|---|---|---|
| quiescent current | 196.8 uA | 193.3 uA |
| DC loop gain | 44.8 dB | 45.6 dB |
| loop crossover | 11.4 MHz | 10.7 MHz |
| phase margin | 73.2 deg | 67.5 deg |
| swing headroom high / low | 1389 / 60 mV | 1393 / 85 mV |
| offset sigma | 3.24 mV | 3.31 mV |

The 2 kOhm load keeps the second-stage gain near 1.8, so Cc is multiplied by
(1 + A2), not A2: the gain-bandwidth is gm1/(2 pi Cc) x A2/(1 + A2), ~14 MHz,
not 22 MHz.

## Measured (last run: `make test`, all views and corners)

| row | class | limit | client | sch/tt | sch/ss | sch/ff | c/tt | c/ss | c/ff | rc/tt | rc/ss | rc/ff | layout | worst | margin | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| iq | binding | <= 250 uA | 250 | 193.3 | 201.5 | 205.9 | 193.3 | 201.5 | 205.9 | 193.2 | 201.4 | 205.7 |  | 205.9 | 44.1 | met |
| dc_gain | binding | >= 80 dB | 80 | 45.6 | 43.5 | 47.2 | 45.6 | 43.5 | 47.2 | 45.6 | 43.5 | 47.2 |  | 43.5 | -36.5 | miss |
| gbw | binding | >= 5 MHz | 5 | 10.7 | 7.97 | 14.1 | 10.5 | 7.84 | 13.9 | 10.5 | 7.83 | 13.8 |  | 7.83 | 2.83 | met |
| pm | binding | >= 55 deg | 55 | 67.5 | 71.2 | 63.6 | 66.5 | 70.3 | 62.4 | 66.4 | 70.2 | 62.3 |  | 62.3 | 7.28 | met |
| swing | binding | <= 150 mV | 150 | 1393 | 1232 | 1528 | 1393 | 1232 | 1528 | 1394 | 1232 | 1528 |  | 1528 | -1378 | miss |
| thd | binding | <= -66 dB | -66 | -9.67 | -9.85 | -9.83 | -9.67 | -9.85 | -9.83 | -9.67 | -9.84 | -9.83 |  | -9.67 | -56.3 | miss |
| vos_sigma | stretch | <= 2 mV | - | 3.31 | 3.32 | 3.28 | 2.94 | 2.91 | 2.92 | 3.36 | 3.33 | 3.33 |  | 3.36 | -1.36 | miss |
| gm_spread | stretch | <= 15 % | - |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| psrr | stretch | >= 60 dB | - | 93.5 | 81.7 | 101.6 | 93.5 | 81.7 | 101.6 | 93.5 | 81.7 | 101.7 |  | 81.7 | 21.7 | met |
| cmrr | stretch | >= 60 dB | - | 83.9 | 77.3 | 86.6 | 83.9 | 77.3 | 86.6 | 83.9 | 77.3 | 86.6 |  | 77.3 | 17.3 | met |
| noise | stretch | <= 100 nV/rtHz | - | 325.5 | 400.7 | 266.6 | 325.5 | 400.7 | 266.6 | 325.4 | 400.6 | 266.5 |  | 400.7 | -300.7 | miss |
| area | stretch | <= 40000 um2 | - |  |  |  |  |  |  |  |  |  | 2822 | 2822 | 37178 | met |
| drc | binding | <= 0 errors | 0 |  |  |  |  |  |  |  |  |  | 0 | 0 | 0 | met |
| lvs | binding | >= 1 match | 1 |  |  |  |  |  |  |  |  |  | 1 | 1 | 0 | met |

DRC: 0 errors (full deck, `--no_density`). LVS: match, 17 devices on both sides,
Netgen agrees. Area 2822 um^2.

Not-yet-met (binding): dc_gain, swing, thd, each with its reason in
`spec/not-yet-met.txt`. Stretch misses: vos_sigma (3.3 mV; the 6/1 um NMOS
mirror dominates), noise (flicker at 1 kHz; the white floor is ~17 nV/rtHz),
gm_spread (no bench until the complementary input pair exists).
