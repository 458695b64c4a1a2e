# ota2: two-stage Miller OTA

![ota2 layout](ota2.png)

The small form of OPRAIL's output buffer (it was `obuf` until the full buffer
took that name), kept as a signed-off block of its own. It was the first block
through the physical flow (layout, DRC, LVS, extraction, post-layout
simulation, the planted layout faults), and, the quickest, it is the one the
handed-over cases of `tests/fixtures/cases/` run on.
PMOS input pair (MP1/MP2, 40/1 um) with NMOS mirror load, NMOS common-source
second stage (MN7) with a PMOS current-source load (MP6), Miller capacitor of
cap_cmim (30 x 30 um, ~1.37 pF) with an rppd nulling resistor (~6.2 kOhm), bias
from an rppd beta multiplier (constant gm, ~13 uA) with a start-up leg.
17 devices, 88.4 x 31.9 um. The client gives ota2 no figures: its limits are
ours, from its hand analysis (reasons in `spec.tcl`).

## Pins

| pin | what |
|---|---|
| VDD | 3.3 V supply |
| VSS | ground |
| INP | non-inverting input |
| INN | inverting input |
| OUT | output (2 kOhm || 20 pF in the benches) |

## Folder

```
netlist/ota2.spice   hand-written netlist (the one source; CDL for LVS is made from it)
bench/*.spice        ngspice benches: op loop, and the second methods ol iqtran
layout/ota2.tcl      Magic layout script (kit generators, procs, generated pin labels)
spec.tcl             the spec table (data) and the reason for every limit
xcheck.tcl           each figure paired with its second method, tolerance and why (data)
hand.tcl             hand analysis from the netlist sizes, beside the simulation
Makefile             make help
```

The planted layout faults are `tests/cases/faults/ota2/*.tcl`; the limit cases of
its gates `tests/cases/limits/ota2/`.

## Targets

```sh
make -C blocks/ota2 lint         # kit devices only in the netlist
make -C blocks/ota2 sim          # benches at CORNERS (default: all 17), runs/ota2/sim/sch/<corner>/
make -C blocks/ota2 hand         # hand analysis vs typical simulation
make -C blocks/ota2 layout       # Magic: runs/ota2/layout/ota2.{mag,gds}, area.txt; each device's guard ring checked (scripts/ring_check.tcl)
make -C blocks/ota2 png          # the picture above (needs ImageMagick's convert)
make -C blocks/ota2 drc          # kit KLayout DRC, full deck (every rule category of it in the report), --no_density only
make -C blocks/ota2 lvs          # kit KLayout LVS vs CDL from the netlist, device counts; netgen; the ports in the layout's order
make -C blocks/ota2 pex          # Magic extraction: ota2_c.spice, ota2_rc.spice (flat R+C); each view must be an extraction (scripts/pex_check.tcl)
make -C blocks/ota2 postsim      # the benches on both extracted views, at CORNERS
make -C blocks/ota2 check        # spec table, not-yet-met list: runs/ota2/report.md
make -C blocks/ota2 xcheck       # each figure against its second method: runs/ota2/xcheck.md
make -C blocks/ota2 faults       # planted faults, each must be caught
make -C blocks/ota2 signoff CORNERS=tt
```

`JOBS=N` sets how many ngspice runs go at once (default: `nproc`).
Corners: every corner of `spec/corners.tcl` (tt, and ss/ff/sf/fs each at -40 and
125 C and 3.0 and 3.6 V), pre- and post-layout. Views: sch = hand-written
netlist, c = Magic C extraction, rc = Magic R+C extraction (flattened).

## Benches

- op: quiescent current, unity gain, input and load at VDD/2.
- loop: loop gain by Middlebrook double injection at the feedback point (a probe
  source in series and a current injected there; two AC runs), so the loop is
  never broken: DC gain, crossover, phase margin. Load 2 kOhm || 20 pF.

A run whose operating point fell back to "Transient op" (or failed in any other
way) is a failed run and a miss, never a number. Every bench includes
`spec/meta.inc` and ends with `spec/meta.ctl`, so the checker holds the corner
it actually ran at.

## Second methods (cross-checks)

| figure | primary | second method | tolerance |
|---|---|---|---|
| Iq | op | iqtran: supply current averaged late in a transient from a 0 V start (uic, VDD ramp 10 us) | 2 % |
| DC gain, GBW, PM | loop: double injection | ol: open loop, loop closed for DC only (1 GH / 1 F) | 0.5 dB, 5 %, 2 deg |
| area | Magic's box | the GDS stream read by `scripts/gds_bbox.tcl` | 2 % |

Seen over the 17 corners: Iq and DC gain equal to the printed digits, GBW
within 0.22 %, PM within 0.13 deg, area 2822 vs 2792 um^2 (Magic's box is 0.16 x
0.28 um larger than the drawn shapes).

## Planted faults

The last-run column of the last four rows: `tclsh tests/run.tcl` at commit 20fec83.

| fault | change (scripted, in a run folder) | must be caught by | last run |
|---|---|---|---|
| fault_drc_spacing | a 2 um stretch of the INP track (a drawn wire) dragged to 0.15 um from the INN track | KLayout DRC (M3.b) | caught, M3.b x3 |
| fault_lvs_miller_open | the TopMetal1 tab from the Miller cap to its net cut | KLayout LVS mismatch | caught, devices 17/17 |
| fault_spec_cc | Miller cap width cut 4x in the netlist | spec check, row pm | caught, pm 31.5 deg at tt |
| fault_lvs_ports | INP and INN swapped in a copy of the netlist's `.subckt` line (the layout as drawn) | LVS: the port order (both engines match by name) | caught, lvs_ports 0, both engines matching |
| fault_lvs_w_past, fault_lvs_l_past | XMB1's W, then its L, x1.012 in a copy of the netlist: just past the Netgen setup's 1 % | LVS: both engines flag the parameter | caught, a parameter mismatch in each engine |
| fault_lvs_limits | XMP6 W and XMN7 L x1.008 (inside Netgen's 1 %), XMP6 W + 5 nm | LVS: Netgen matches, the KLayout deck's exact compare flags each, the step fails | caught, all three |

## Hand analysis against simulation (tt)

`make hand` prints it; from the last run:

| quantity | predicted | simulated |
|---|---|---|
| quiescent current | 196.8 uA | 193.3 uA |
| DC loop gain | 44.8 dB | 45.6 dB |
| loop crossover | 11.4 MHz | 10.7 MHz |
| phase margin | 73.2 deg | 67.5 deg |
| Iq at ff 125 C (limit basis) | 290 uA | 284.4 uA (ff_125_3v6) |
| crossover at ss 125 C (limit basis) | 8.3 MHz | 7.97 MHz (ss_125_3v0) |

The 2 kOhm load keeps the second-stage gain near 1.8, so Cc is multiplied by
(1 + A2), not A2: the gain-bandwidth is gm1/(2 pi Cc) x A2/(1 + A2), ~14 MHz,
not 22 MHz.

## Measured (a full sweep: 17 corners x 3 views)

| row | class | limit | worst | at | margin | verdict |
|---|---|---|---|---|---|---|
| iq | binding | <= 300 uA | 284.4 | sch/ff_125_3v6 | 15.6 | met |
| dc_gain | binding | >= 40 dB | 43.5 | rc/ss_125_3v0 | 3.49 | met |
| gbw | binding | >= 5 MHz | 7.83 | rc/ss_125_3v0 | 2.83 | met |
| pm | binding | >= 55 deg | 61.6 | rc/ff_125_3v0 | 6.58 | met |
| area | stretch | <= 5000 um2 | 2822 | layout | 2178 | met |
| drc | binding | <= 0 errors | 0 | layout | 0 | met |
| lvs | binding | >= 1 match | 1 | layout | 0 | met |

Typical and extremes (sch / c / rc): Iq 193.3 / 193.3 / 193.2 uA at tt;
GBW 10.7 / 10.5 / 10.5 MHz at tt, 7.97 / 7.84 / 7.83 at ss_125_3v0;
PM 67.5 / 66.5 / 66.4 deg at tt, 62.7 / 61.6 / 61.6 at ff_125_3v0. The full
per-corner tables are in `runs/ota2/report.md`.

DRC: 0 errors (full deck, `--no_density`). LVS: match, 17 devices on both sides,
Netgen agrees. No not-yet-met row.

When `make test` still ran all 17 corners (before the short form, `scripts/ci_corners.tcl`), its ota2 part (14 tests, pre- and post-layout) took
65 s on 2 cores (`taskset -c 0,1`, 75 s in an earlier run: the machine is shared); the two
KLayout DRC runs (sign-off and the planted fault) are 33 s of it, post-layout
simulation at all 17 corners 11 s (about 2 s at three corners).
