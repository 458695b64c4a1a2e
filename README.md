# Oprail

Analog blocks on the open IHP SG13G2 kit, signed off the way a tape-out team does:
a written specification held over corners and mismatch, DRC- and LVS-clean on the
kit's own KLayout decks, and held again after extraction. The client's statement
of work is `../shared/brief/statement-of-work.md` (a copy, held equal to it by a
test, is `tests/fixtures/brief/statement-of-work.md`).

## Two commands

On a machine with the kit at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`):

```sh
source .ci/setup && make signoff   # set-up, then the main job: every block at the typical corner:
                                   # sim, DRC, LVS, extraction, post-layout sim, spec check, cross-checks
make test                          # all tests: three corners pre- and post-layout, limit cases,
                                   # cross-checks, DRC, LVS, planted faults, spec check
```

`.ci/setup` installs the Debian packages the flow calls when the machine lacks
them (`tcl`, `make`, and the shell tools the Makefiles use) with `apt-get`, and
checks the kit tools: ngspice 45, Magic 8.3, KLayout 0.30 with `$PYTHON_EXE`
able to run the kit's `run_drc.py`, Netgen 1.5; a missing or other version is
named and fails. `tcllib` is checked the same way (tclsh must find `struct::set`). `.ci/run` is
set-up plus `make test`, run with a fresh empty `HOME`. `make -C blocks/<block> png`,
which redraws the committed layout picture, also uses ImageMagick's `convert`;
no test needs it. `make signoff` writes `runs/<block>/report.md` and
`runs/<block>/xcheck.md`; `make test` prints the spec table, the cross-check
table and the not-yet-met list and ends with `N passed, N failed`. Without the
kit every kit step fails and says `nokit` (a test holds every one of them to that).

The project sets `PDK=ihp-sg13g2` itself (the shell may say `sky130A`). Kit files
that a tool needs changed at run time are copied into `runs/` by make, with the
reason beside the rule (see `mk/layout.mk`).

## Layout of the repository

```
Makefile            signoff, test, runner-speed, clean, help
mk/env.mk           kit paths, PDK forced to ihp-sg13g2, nokit guard
mk/layout.mk        layout, drc, lvs, pex, png and the layout faults, for any block
spec/corners.tcl    the corners: tt 27 C 3.3 V; ss/res_wcs/cap_wcs 125 C 3.0 V; ff/res_bcs/cap_bcs -40 C 3.6 V
spec/meta.inc, meta.ctl  included by every bench: it reports the temperature, supply and kit sections it ran at
spec/not-yet-met.txt the one list of binding rows not yet met
scripts/            runbench.tcl (benches over corners, in parallel), check.tcl (spec checker),
                    xcheck.tcl (figures against their second method), limit_cases.tcl (writes the
                    limit cases from the tables), kitcorner.tcl, results.tcl, lint_netlist.tcl,
                    gds_bbox.tcl (area from the GDS stream), fault_spec.tcl, runner_speed.tcl,
                    and the layout-flow scripts
blocks/<block>/     netlist/<block>.spice, bench/*.spice, layout/<block>.tcl, spec.tcl,
                    xcheck.tcl, hand.tcl, Makefile, README.md
tests/run.tcl       the test list; tests/cases/ (our inputs), tests/fixtures/ (taken from elsewhere)
runs/               every generated file (git-ignored): run folders, GDS, reports
```

## Gates and how they are tested

Every gate has committed cases just inside and just past its limit, run by `make test`:

| gate | script | cases |
|---|---|---|
| spec rows (binding and stretch), worst of views and corners | `scripts/check.tcl` | `tests/cases/limits/<block>/spec.*`, written by `scripts/limit_cases.tcl` from `spec.tcl`; a test shows the committed cases equal what the script writes now |
| cross-checks (each figure by a second method, within a stated tolerance) | `scripts/xcheck.tcl` | `tests/cases/limits/<block>/xcheck.*`, from `xcheck.tcl` the same way |
| bench ran at its corner (temperature, supply, MOS/RES/CAP sections) | `scripts/check.tcl` with `spec/meta.*` | `tests/cases/check/` |
| not-yet-met list (new miss, listed row now met, stretch or unknown row listed) | `scripts/check.tcl` | `tests/cases/check/` |
| DRC report (one violation, zero, cut short, not a report, missing) | `scripts/drc_report.tcl` | `tests/cases/drc/` |
| LVS report (counts off by one, a side zero, empty layout, property warning) | `scripts/lvs_report.tcl` | `tests/cases/lvs/` |
| netlist lint (V I E G F H B S W R C L, .model, .include, foreign or nested subcircuit) | `scripts/lint_netlist.tcl` | `tests/cases/lint/` |
| spec against the brief (figures, senses, one revision at most) and corner table | `tests/brief.tcl` | `tests/cases/brief/` |
| no kit | every kit step | `tests/nokit.tcl` |

## Blocks

| block | what | status |
|---|---|---|
| [obuf](blocks/obuf/README.md) | 3.3 V output buffer, small form (two-stage Miller) | spine: every sign-off step runs; see its not-yet-met rows |

## Rules kept here

- Hand-written SPICE, ngspice `.control` benches that `echo` plain result lines,
  Magic Tcl layout on the kit's tech file, the kit's KLayout DRC/LVS decks; all
  other scripts are Tcl. Python only to call the kit's `run_drc.py`/`run_lvs.py`;
  bash only where Tcl may not be there yet (`.ci/`).
- One ngspice thread per run; runs go in parallel up to `nproc`. Fixed seeds.
  `make runner-speed` prints serial against parallel wall time on the same runs
  (a benchmark, not a test): 42 runs, 20.4 s with 1 job, 10.7 s with 2 jobs on
  2 cores (`taskset -c 0,1`), a speed-up of 1.91, 0.96 x jobs.
- No GDS, waveforms or extraction output in git; `make` regenerates them.
- A binding row that misses must stand in `spec/not-yet-met.txt`; a listed row
  that is met on a complete run fails the check too.
