# Oprail

Analog blocks on the open IHP SG13G2 kit, signed off the way a tape-out team does:
a written specification held over corners and mismatch, DRC- and LVS-clean on the
kit's own KLayout decks, and held again after extraction. The client's statement
of work is `../shared/brief/statement-of-work.md` (a copy, held equal to it by a
test, is `tests/fixtures/brief/statement-of-work.md`).

## Two commands

On a machine with the kit at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`):

```sh
source .ci/setup && make signoff   # set-up, then the main job, the full sweep: every block's sign-off
                                   # at every corner of spec/corners.tcl, pre- and post-layout (sim,
                                   # hand, DRC, LVS, extraction, post-layout sim, spec check, cross-
                                   # checks: the steps each block has); writes spec/signoff.txt, the
                                   # record of each row's worst value and corner (commit it)
make test                          # all tests (CI): every block in the statement of work's short form,
                                   # at tt, the speed extremes and each row's worst corner from that
                                   # record, pre- and post-layout; limit cases, cross-checks, DRC, LVS,
                                   # planted faults, the handed cases, the spec check, the
                                   # not-yet-met list against the brief
```

The short form's corners come from `scripts/ci_corners.tcl`: tt, ss_125_3v0 (the
slowest), ff_m40_3v6 (the fastest) and, per block, every corner where a row of its
spec was worst in the last full sweep (`spec/signoff.txt`). A row the record lacks
(added since the sweep), a record that is not a full sweep or none at all fails
every test of the block, naming it. `make test` prints each block's corners first
(`ci corners: obuf: ...`); its spec check is then partial (a listed row that is met
can only be taken off the list by a full sweep). Run `make signoff` after a change
to a design, and commit `spec/signoff.txt`.

CI time: `CI=true taskset -c 0,1 bash .ci/run` on a clean clone of 18f1513 (2 cores,
empty `HOME`): 81 passed, 0 failed in 2207 s (36.8 min); obuf's post-layout runs
(629 s), its benches (390 s) and its time-step reruns (160 s) are most of it, the
handed cases 212 s. The full sweep (`make signoff` on a clean clone of 18f1513,
`taskset -c 2-7`, beside that CI run; the record in `spec/signoff.txt`) took 877 s.

`make test` (`tests/run.tcl`) runs the block-independent tests once (`nokit`,
`gate_cases`, `checker_cases`, `input_cases`, `limit_cases`, `tstep_cases`, `hand_cases`, `fault_cases`, `list`, `pairs`, `prereqs`; after
the blocks `handed_cases`, and `brief` last) and, for every
folder in `blocks/`, one test per make target the block has: first the steps of
its sign-off (`SIGNOFF` in its Makefile, what `make signoff` runs) in the
sign-off's order, then its other steps, then its planted faults
(`<block>.fault_*`). The flow's order is `<block>.lint`, `.sim`, `.size`, `.hand`,
`.layout`, `.drc`, `.lvs`, `.width`, `.pex`, `.postsim`, `.check`, `.xcheck`,
`.mutate`, `.tstep`; every one of these a block has is a step of its sign-off,
in this order, except `mutate` and `tstep` (checks on the checks, which obuf's
sign-off runs and the others' leave to the tests). When every test of a block
runs, `tests/run.tcl` first removes `runs/<block>/`, so the steps run from no
run folder, as `make signoff` runs them on a clean clone: a step that reads a
file no earlier step wrote fails there (issue 43; `tests/nokit.tcl` runs its
make steps with a `RUNS` of its own so that what it leaves cannot hide one).
`prepost` (before and after layout) is a report written at the end for the
log, not a test. `<block>.targets` fails when a block's `make help` lists a
target no test runs, lacks one every block must have (lint, sim, hand, check,
xcheck, mutate, tstep, a fault; and drc, lvs, pex, postsim once it has a
layout), names no sign-off steps or names them out of the flow's order, leaves
a step of the flow out of its sign-off, or is missing from the root Makefile's
`BLOCKS`. `tclsh tests/run.tcl 'ota2.*'` runs the tests whose names match (all
of ota2's: from no run folder). `JOBS=N` caps the ngspice runs at once for a
block that takes it (default `nproc`).

`.ci/setup` installs the Debian packages the flow calls when the machine lacks
them (`tcl`, `make`, the shell tools the Makefiles use, and `patch` and `git` for
the handed cases) with `apt-get`, and
checks the kit tools: ngspice 45, Magic 8.3, KLayout 0.30 with `$PYTHON_EXE`
able to run the kit's `run_drc.py`, Netgen 1.5; a missing or other version is
named and fails. Nothing here imports tcllib, so it is not installed. `.ci/run` is
set-up plus `make test`, run with a fresh empty `HOME`. `make -C blocks/<block> png`,
which redraws the committed layout picture, also uses ImageMagick's `convert`;
no test needs it. `make signoff` writes `runs/<block>/report.md` and
`runs/<block>/xcheck.md`; `make test` prints every block's spec table and
cross-check table and the not-yet-met list and ends with `N passed, N failed`. Without the
kit, or with one that lacks a file the flow needs (the list is `scripts/kit.tcl`; `tclsh
scripts/kit.tcl` checks it), every kit step and `.ci/setup` fail with one `nokit` line naming
what is missing (`tests/nokit.tcl` holds every one of them to that).

Progress: every ngspice run prints one line as it ends (`[37/78] ss_125_3v0 loop ok 2.1 s`, or
the failure and its log), and `make test` shows every 50th of them as a long step goes;
`make signoff` prints one line per finished step of each block (`scripts/signoff.tcl`;
logs in `runs/<block>/signoff/`). Both end with a table: each block's steps and their
verdicts, the binding rows with the least margin, the block's count in the not-yet-met list.
Every report (`report.md`, `xcheck.md`, `tstep.md`, `prepost.md`) starts with the date,
commit, tool and kit versions and the views and corners run, and says `partial` and what
is missing when it is.

The project sets `PDK=ihp-sg13g2` itself (the shell may say `sky130A`). Kit files
that a tool needs changed at run time are copied into `runs/` by make, with the
reason beside the rule (see `mk/layout.mk`).

## Layout of the repository

```
Makefile            signoff, test, release, runner-speed, clean, help
mk/env.mk           kit paths, PDK forced to ihp-sg13g2, nokit guard
mk/layout.mk        layout, drc, lvs, pex, png and the layout faults, for any block
spec/corners.tcl    the 17 PVT corners: tt 27 C 3.3 V; ss, ff, sf, fs each at -40 C and 125 C and at
                    3.0 V and 3.6 V (ss with res_wcs/cap_wcs, ff with res_bcs/cap_bcs, sf/fs typical)
spec/meta.inc, meta.ctl  included by every bench: it reports the temperature, supply and kit sections it ran at
spec/signoff.txt    the record of the last full sweep (make signoff): every row's worst value and
                    where; make test runs each block at tt, the speed extremes and these corners
spec/not-yet-met.txt the one list: rows missed (binding and stretch), parts of the brief not built,
                    rows shown out of reach; `make release` refuses while it holds anything but the last
spec/brief.tcl      the statement of work as data: each item and where it is checked (tests/list.tcl)
spec/frozen.tcl     every row of every block at the limit it was first committed with (a limit never changes)
spec/drc_magic.tcl  the rules where the kit's Magic DRC deck is stricter than the written rule, each with its page and reason
scripts/            tables.tcl (reads and checks spec.tcl and xcheck.tcl), kit.tcl (what the flow needs
                    from the kit), jobs.tcl (parallel runs, one run per folder), signoff.tcl and
                    steps.tcl (a step at a time, the closing table), header.tcl (report heads),
                    mag_drc.tcl (Magic DRC, the second engine), pexcorners.tcl (the R+C corners
                    from the pre-layout run), mutate.tcl (each pair against its primary x2, x0.5),
                    pex_names.tcl (the merged C view's devices under their schematic names),
                    runbench.tcl (benches over corners, in parallel), check.tcl (spec checker),
                    xcheck.tcl (figures against their second method), limit_cases.tcl (writes the
                    limit cases from the tables), kitcorner.tcl, results.tcl, lint_netlist.tcl,
                    ci_corners.tcl (the corners make test runs a block at), gds.tcl (a GDS stream reader) with gds_bbox.tcl (area), metal_width.tcl
                    (current density on the drawn wiring) and gds_rings.tcl (guard rings and taps
                    on the stream: the layout check's second method), layout_check.tcl (finger order and guard
                    rings on the drawn geometry), prepost.tcl (before/after layout), fault_spec.tcl,
                    tstep.tcl (transient figures with the time step halved),
                    made.tcl (the record of what a generated file was made from),
                    drc_rules.tcl (the kit's full DRC deck's rule list), pex_check.tcl
                    (a post-layout view is an extraction), lvs_damage.tcl (the LVS
                    step's own damages), ring_check.tcl with rings.tcl (every device
                    group's guard ring), runner_speed.tcl, and the layout-flow scripts
blocks/<block>/     netlist/<block>.spice, bench/*.spice, spec.tcl, xcheck.tcl, Makefile, README.md,
                    layout/<block>.tcl once laid out; the hand analysis: obuf/size.tcl (sizing as
                    code, writes the netlist and obuf/milestone-1.md), ota2/hand.tcl
tests/run.tcl       the test list; tests/cases/ (our inputs), tests/fixtures/ (taken from elsewhere: the
                    brief, and the cases handed over with the issues, fixtures/cases/, which
                    tests/handed_cases.tcl runs on copies of the repository)
runs/               every generated file (git-ignored): run folders, GDS, reports
```

## Gates and how they are tested

Every gate has committed cases just inside and just past its limit, run by `make test`:

| gate | script | cases |
|---|---|---|
| spec rows (binding and stretch), worst of views and corners | `scripts/check.tcl` | `tests/cases/limits/<block>/spec.*`, written by `scripts/limit_cases.tcl` from `spec.tcl`; a test shows the committed cases equal what the script writes now |
| cross-checks (each figure by a second method, within a stated tolerance, in every view its row is held at; a row at the simulator's floor by its deck at a stimulus where it is measurable, the figure itself held within a stated floor: the pair's `floor` option) | `scripts/xcheck.tcl` | `tests/cases/limits/<block>/xcheck.*` (`xcheck.<pair>.floor.{inside,past}` for the floor), from `xcheck.tcl` the same way |
| bench ran at its corner (temperature, supply, MOS/RES/CAP sections) | `scripts/check.tcl` with `spec/meta.*` | `tests/cases/check/` |
| not-yet-met list (new miss binding or stretch, listed row now met, unknown row listed) | `scripts/check.tcl` | `tests/cases/check/` (`stretch_unlisted`, `stretch_listed_met` beside `stretch_listed`; each case names the reason the checker must give) |
| the list against the brief (an item not built and not listed, a built item listed, an entry naming nothing, an out-of-reach row without three attempts, an entry under another group than its own or a group missing) and the release gate (refuses anything but out-of-reach rows) | `tests/list.tcl`, `scripts/release.tcl` | `tests/cases/list/`, `tests/cases/release/` |
| a transient bench resolves what it measures: the ringing benches' step against 1/(20 f20) of every corner run, every transient figure rerun with its maximum step halved at tt and its worst corner, held within its cross-check tolerance | `scripts/tstep.tcl` | `tests/cases/tstep/` (a figure moved 0.999 and 1.001 of its tolerance up and down, a halved run with no figure, a 1 ns step at 0.999 and 1.001 of 1/(20 f20)); the test `<block>.tstep`; the landed obuf netlist, which the 2 ns ring bench passed, fails ring and gain margin (`fault_spec_landed`) |
| DRC report (one violation, zero, cut short, not a report, missing) | `scripts/drc_report.tcl` | `tests/cases/drc/` |
| DRC ran the kit's full deck: every rule category the kit's deck declares on a reference layout with the sign-off's options (`--no_density --antenna`: its antenna and extra rules in, density out), written by `scripts/drc_rules.tcl` with its own call into `runs/kit/drc_rules.txt`, must be declared in each sign-off and fault report; a deck run with part of it skipped (`--no_feol`, `--no_beol`, `--table`, `--disable_extra_rules` ...) fails as "not the kit's full deck" and writes no report; Magic's engine must have run `drc(full)` | `scripts/drc_report.tcl` (RULES), `scripts/drc_rules.tcl`, `mk/layout.mk` | `tests/cases/drc/` (`deck_full`, `deck_two_files` pass; `deck_no_feol`, `deck_no_antenna`, `one_deck_short`: one category of three missing; a rule list absent, empty, garbled); the handed case `c-drc-deck` |
| LVS report (counts off by one, a side zero, empty layout, property warning, a W mismatch in the cross-reference, fingers combined as the deck combines them; the port order: the layout's, from the index of each pin label as Magic's extraction writes the `.subckt` line, must be the netlist's, since both engines match pins by name and the benches and parents connect by position) | `scripts/lvs_report.tcl` (`lvs_ports`) | `tests/cases/lvs/` (`ports_same`; `ports_swapped` two signal pins, `ports_rails_swapped` the rails; `ports_no_layout_order` an error) |
| the LVS step damaged on a copy of the netlist, the layout as drawn (CI, every laid-out cell): two ports swapped in the `.subckt` line (`fault_lvs_ports`), one device's W and one's L x1.012, just past the Netgen setup's 1 % (`fault_lvs_w_past`, `fault_lvs_l_past`: both engines must flag the parameter); at the limits (ota2 `fault_lvs_limits`): W and L x1.008, inside Netgen's 1 % (Netgen matches), and W + 5 nm, one grid step: the KLayout deck compares W and L exactly and fails the step on each | `scripts/lvs_damage.tcl`, `mk/layout.mk` (`fault_lvs_netlist`), `scripts/fault_verdict.tcl` (`ports`, `parameter`, `parameter_klayout`) | the targets named; `tests/cases/lvs_damage/` (each damage lands on a toy netlist, its copy's first line says it is a deliberate test bug; a pin or device that is not there, a parameter it lacks, an unknown damage or expectation: errors); `tests/cases/faults/verdict/lvs_ports_*`, `lvs_param_*`; the handed case `c-lvs-ports` |
| load-current wiring against the kit's current densities | `scripts/metal_width.tcl` | `make -C blocks/obuf width`: the drawn 1.2 um paths pass at 2.40 mA and fail at 2.41 mA; the fault `fault_width_neck` |
| guard rings of every device group of obuf and ota2, on the drawn layout as the layout step builds it: the innermost ring of the well's polarity (P+ round NMOS, N+ round PMOS), closed, taps along every side (1.5 um at most without one), on its rail; the layout step fails and names the group (the kit's DRC and LVS do not see a ring without taps) | `scripts/ring_check.tcl` with `scripts/rings.tcl` (the ring rules the bank's layout check uses too) | obuf's planted fault `fault_ring_taps` (one side of NO's ring without taps: "NO.ring1 (P+) too few taps: top side"; the check run on no layout must be an error); the handed case `c-obuf-ring` (NO's ring without its tap diffusion: "block NO: 0 guard rings found"); the ring rules' limit cases are the bank's (next row). Not yet: a second method for these rings (the GDS reading below covers the bias bank only) |
| layout check: finger order, closed guard rings, taps per side; the rings and taps again on the GDS stream (the second method, pairs `lcheck1`, `lcheck2`) | `scripts/layout_check.tcl`, `scripts/gds_rings.tcl` | `tests/cases/bias/` (a tap gap of 1.495 and 1.505 um, a 5 nm bridge and cut, a wrong implant: both; a tap whose cut the stream lost: the GDS reading), `make -C blocks/bias fault_lcheck_limits`; the planted tap and ring-gap faults caught by both |
| netlist lint (V I E G F H B S W R C L, .model, .include, foreign or nested subcircuit) | `scripts/lint_netlist.tcl` | `tests/cases/lint/` |
| spec rows held at every view and corner they name (a bench that did not run there is a hole, a miss) | `scripts/check.tcl` | `tests/cases/limits/<block>/spec.*.hole`, `tests/cases/check/hole` |
| spec against the brief (figures, senses, client rows at exactly the client's figure, every row of every block at the limit it was first committed with in `spec/frozen.tcl`, either direction fails; a reason for every limit that is not the client's; the milestone note only confirms, sets or tightens; the stretch rows the brief names exist); corner table (PVT, RES/CAP pairing) | `tests/brief.tcl` | `tests/cases/brief/` (a hair above and below each client figure; eased, tightened and at-frozen rows of obuf, ota2, bias; an easing note) |
| the committed obuf netlist is what `size.tcl` writes | `make -C blocks/obuf size` | the test `obuf.size` |
| each hand figure within a factor of 2 (6 dB, 10 deg) of its typical simulation, for every block (a `hand` target is one every block must have: `<block>.targets`); obuf's hand analysis is `size.tcl`'s, held with `-check` (17 figures; a figure it predicts and the results lack fails, naming it) | `scripts/handcheck.tcl` | `tests/hand_cases.tcl` (1.999x and 2.001x, both ways; 5.99 and 6.01 dB; 9.99 and 10.01 deg; a sign flipped); the tests `<block>.hand` (obuf's also runs without the THD figure and must fail) |
| DRC with the antenna rules | `scripts/drc_report.tcl` | `tests/cases/drc/antenna_zero.xml`, `antenna_one.xml` |
| DRC by a second engine: the kit's Magic deck (`drc(full)`) on the .mag files beside KLayout on the GDS; the rules where Magic's deck is stricter than the written rule are recorded one by one with the rule's page and the reason (`spec/drc_magic.tcl`: MIM.e only); both engines 0, held equal by a cross-check pair | `scripts/mag_drc.tcl`, `xcheck.tcl` pair `drc` | the planted spacing fault must be named by both engines (`fault_drc_spacing` of obuf and ota2); `tests/cases/limits/<block>/xcheck.drc*` |
| LVS by two engines: KLayout's deck and Netgen on Magic's extraction, both must match (the step fails on either), held equal by a pair | `scripts/lvs_report.tcl`, `xcheck.tcl` pair `lvs` | every planted LVS fault must fail both (`fault_lvs_*`: `netgen_match 0` in the verdict) |
| a post-layout view is an extraction of the layout: capacitors with a value summing to more than 0, on every pin's net; every MOS device with its drawn diffusion (ad, as, pd, ps); wire resistors in an R+C view. Checked on every view the extraction writes, and again by the runner before any bench runs on a view other than the schematic (a copy of the schematic carries none of these) | `scripts/pex_check.tcl`, `mk/layout.mk` (`pex`), `scripts/runbench.tcl` | `tests/cases/pex/` (a toy C and R+C view pass; the schematic, one pin net without capacitance, one device of two without its diffusion, all capacitors 0, no `.subckt`, no resistors in R+C, a missing file); the handed case `c-pex-mock` |
| post-layout where it bites: the C view at every corner, the R+C view at tt, each binding row's pre-layout worst corner and the speed extremes (`scripts/pexcorners.tcl` reads them from the pre-layout run; with `-pairs` each second method goes where its primary goes, so the pairs compare in the extracted views too); the `*_pex` rows held where their bench ran; a complete check fails when a view did not run at a binding row's worst corner | `scripts/check.tcl`, `scripts/pexcorners.tcl` | `tests/cases/check/pex_at_worst`, `pex_not_at_worst`; `tests/cases/limits/<block>/spec.*_pex.worst_not_run`. Not yet: the partial check that `make test` runs does not hold the R+C view to the corners its plan named (seen at be5b5cc on a postsim stopped by hand: the step failed, the spec check after it passed on the C view alone); the complete check of the full sweep does |
| each extracted view on its corner's wiring (spec/corners.tcl pairs the kit's Magic extraction styles with the PVT corners: ss and sf/fs hot with high R and C, ff with low, tt and sf/fs cold nominal); each run records the wiring it ran on, another corner's (or none) is a miss | `scripts/check.tcl`, `scripts/runbench.tcl` (`%EXT%`), `tests/brief.tcl` (the pairing) | `tests/cases/check/wiring_right`, `wiring_wrong`, `wiring_none` |
| a planted fault is caught only when the check it names ran to its end and reported the planted miss; a crash, a failed bench, a report cut short is an error; so is an expectation that is missing or empty (nothing planted to look for: any rule's violation would pass for a catch) or, for LVS, not one of its words (`mismatch`, `parameter`) | `scripts/fault_verdict.tcl`, `scripts/fault_spec.tcl` | `tests/cases/faults/verdict/` (each kind caught, missed, cut short; `<kind>_expect_empty` for all five kinds, `lvs_expect_garbled`; a case's `says` holds the reason the verdict must give), `tests/cases/lvs/crash`, `tests/cases/faults/broken.spice` (benches that fail): `tests/fault_cases.tcl`; the handed case `c-fault-verdict-empty` |
| no kit, or a kit missing a file the flow needs (`scripts/kit.tcl` holds the list) | every kit step, `.ci/setup` | `tests/nokit.tcl` (no kit, an empty kit; `.ci/setup` says nokit once) |
| every spec row of every block has a second method in every view it is held at (a pair with the row's figure on one side, compared in that view; a row at the simulator's floor by a pair at a measurable stimulus that holds the row's figure at its floor, the `floor` option) | `tests/pairs.tcl` | the test itself, over every block's tables |
| each pair against its primary doubled and halved (a figure in dB: +-6.02 dB) must disagree at every view and corner it compares (the test `<block>.mutate`) | `scripts/mutate.tcl` | every block's pairs; a figure at 0 (a DRC count) is shown on its planted fault |
| spec and pair tables checked as they load: columns, class, cmp, numeric limit and client, unit, a source whose bench exists and echoes it, option keys, views and corners | `scripts/tables.tcl` (every script that reads a table) | `tests/cases/tables/` (each kind of bad row and pair beside a good table), through `check.tcl` and `xcheck.tcl` too: `tests/input_cases.tcl` |
| a result made from another netlist or bench (each bench run records its files and their CRCs and its corner: `<bench>.made`) is stale, a miss that says so; a result with no record is one too. Every generated file a check reads or a result was made from (the GDS and .mag, the DRC, LVS and layout-check reports, the area files, each extracted view and the views derived from it) carries a record beside it, `FILE.made` (`scripts/made.tcl`), and the checks follow the records down to the committed files: an LVS match, a DRC count or an extracted-view figure made for another netlist or layout is stale, though the report or extraction itself did not change | `scripts/check.tcl`, `scripts/xcheck.tcl` (`results.tcl`: `made_chain`, `record_stale`) | `tests/cases/check/` (`stale_netlist`, `stale_bench`, `no_made`, `made_other_corner`; `made_step_stale`, `made_step_none`, `made_step_malformed`, `made_step_chain`, `made_view_chain`, `made_view_none`, `made_view_gone` beside `made_chain_holds`); the handed case `c-stale-lvs` (`tests/handed_cases.tcl`) |
| CI's corners: tt, the speed extremes and each row's worst corner from the full sweep's record; the record is written only from complete checks whose every step passed, and a record that is missing, partial, garbled, lacks a row or names an unknown corner fails | `scripts/ci_corners.tcl`, `scripts/signoff.tcl -record` | `tests/cases/ci/` (a full record and each way it fails), `tests/cases/ci/record/` (a full sweep, a partial check, a failed step, no report; written in a git repository of its own, the record's head names the commit and says "with uncommitted changes" only when another tracked file changed: the record once counted itself, emptied as it was opened), in `gate_cases` |
| every step of a block's sign-off runs from no run folder, in the sign-off's order, as `make signoff` on a clean clone: each step names as its prerequisites the generated files it reads that no earlier step writes (`mk/layout.mk`: the layout step, LVS, extraction and the LVS damages on the cell's netlist, which bias makes in `runs/`; obuf's `width` on the layout). Every target run alone from no run folder makes what it reads: its dry run (`make -n`, an empty `RUNS`) must make the layout, Magic's run-time tech and the kit deck's rule list before a command reads them, and name each input `made.tcl` records before it | `tests/run.tcl` (each block's tests in its `SIGNOFF` order, its run folder removed first; `<block>.targets` holds `SIGNOFF` to the flow's order and to every step of the flow), `tests/nokit.tcl` (its make steps under a `RUNS` of its own), `tests/prereqs.tcl` (the dry runs) | the block tests themselves (`<block>.lint` ... `<block>.xcheck`, at CI's corners); `tests/cases/signoff/` (a sign-off in the flow's order, with obuf's extra steps; two steps swapped, one run twice, one left out, one the block lacks, one not of the flow, none, a garbled list: `scripts/steps.tcl` `signoff_problems`, in `gate_cases`); `tests/cases/prereqs/` (dry runs: each reader on or after its maker's line passes, one line before it or with no maker fails; a recorded input named before, or its folder run in, passes, one named nowhere or only a sibling folder fails, one of two fails alone) and its planted faults `tests/cases/prereqs/faults/` (patches on a copy: the layout step without its netlist, obuf's `width` without its layout; the sweep must report each); the rule list `drc_report.tcl` reads from `DRC_RULES` when none is given (`gate_cases`: the same verdicts as given, an absent list an error); the handed case `c-clean-signoff` (bias's layout step, then its whole sign-off at tt, on a copy with no `runs/bias`) |
| the cases handed over with the issues (`tests/fixtures/cases/<case>/`, copies of `../shared/cases/`, held equal to them when that folder is there): each run as its README says on a copy of the repository (its patch applied to the copy only), and passed only when the check it names gives the verdict it asks for; a case with no recipe fails | `tests/handed_cases.tcl` (the test `handed_cases`) | the seven cases `c-stale-lvs`, `c-lvs-ports`, `c-pex-mock`, `c-drc-deck`, `c-obuf-ring`, `c-fault-verdict-empty`, `c-clean-signoff` |
| unknown corners, views and benches stop a run before anything is deleted, listing the valid ones; a partial run keeps the other benches' results; one run at a time per run folder (a second stops at once, `busy:`); a bench that wrote no number for a figure its tables read is a failed run; a check or cross-check that stops leaves no report | `scripts/runbench.tcl`, `scripts/jobs.tcl`, `check.tcl`, `xcheck.tcl` | `tests/input_cases.tcl` on the toy block `tests/cases/input/toyblk` |

## Blocks

| block | what | status |
|---|---|---|
| [obuf](blocks/obuf/README.md) | 3.3 V rail-to-rail class-AB output buffer (complementary input with constant gm, floating class-AB output, cascoded Miller) | signed off: sized by `size.tcl`, 17 corners pre-layout, laid out whole, DRC clean on the kit's KLayout and Magic decks, LVS match by KLayout and Netgen, C extraction re-simulated at all 17 corners and R+C at tt, the speed extremes and where each binding row is worst, each on its corner's wiring; stable at every corner and load (gain margin 8.9 dB pre-layout, 7.48 dB post, every 0 dB crossing counted), transient benches resolved (time step held to the loop's -20 dB frequency and halved in a test); nine planted faults caught; stretch misses listed |
| [ota2](blocks/ota2/README.md) | two-stage Miller OTA (obuf's former small form), limits from its hand analysis | signed off: 17 corners pre- and post-layout (C and R+C), DRC clean, LVS match (17 devices), layout and netlist faults caught |
| [bias](blocks/bias/README.md) | rppd current reference and a fine-interdigitated common-centroid mirror bank, single and double guard ring | signed off: both layouts DRC clean and LVS match, a Magic Tcl layout check (finger order, closed rings, taps), gradient and Monte Carlo benches, three planted faults caught |
| icmon | ring-oscillator interconnect monitor: 1W1S and 1W2S rings, three aggressor modes, stage C, coupling C and switching R solved from the frequencies, against extraction | **not built** (issue 15; in the not-yet-met list) |
| amux | analog mux: the buffer output or the monitor output to a test pin | **not built** (issue 16; in the list) |
| oprail | the top level, laid out whole; load-step, start-up and input common-mode benches | **not built** (issue 16; in the list) |
| hand-over | LEF, a Verilog-A model compiled by OpenVAF and held to the transistor netlist, a generated datasheet | **not built** (issue 18; in the list) |

## Rules kept here

- Hand-written SPICE, ngspice `.control` benches that `echo` plain result lines,
  Magic Tcl layout on the kit's tech file, the kit's KLayout DRC/LVS decks; all
  other scripts are Tcl. Python only to call the kit's `run_drc.py`/`run_lvs.py`;
  bash only where Tcl may not be there yet (`.ci/`).
- One ngspice thread per run; runs go in parallel up to `nproc`. Fixed seeds.
  `make runner-speed` prints serial against parallel wall time on the same runs
  (a benchmark, not a test): every obuf bench at tt, ss_125_3v0 and ff_m40_3v6,
  78 runs, 351.6 s with 1 job and 197.3 s with 2 jobs on 2 cores
  (`taskset -c 0,1`): a speed-up of 1.78, 0.89 x jobs.
- No GDS, waveforms or extraction output in git; `make` regenerates them.
- A row that misses, binding or stretch, must stand in `spec/not-yet-met.txt`
  (a stretch miss gates no sign-off but blocks a release); a listed row that is
  met on a complete run fails the check too.
