# bias: rppd current reference and mirror bank, in two layouts (single and
# double guard ring). `make help` lists the targets.
CELL    := bias
include ../../mk/env.mk
BLOCK   := $(CURDIR)
RUN     := $(RUNS)/$(CELL)
CORNERS ?= $(ALLCORNERS)
# the two layouts of the one netlist (cell.mk runs mk/layout.mk for each)
RINGS   := 1 2
CELLMK   = $(MAKE) --no-print-directory -f $(BLOCK)/cell.mk
# benches at every corner; grad runs on the gradient view (gradient.tcl)
BENCHES ?= op sweep startup grad
# second methods for every figure (xcheck.tcl pairs them); they see only the
# pins, so postsim runs them on the extracted views too, where their primaries run
XBENCHES ?= optran smallsig startup_iq gradlin ratioac
# local-mismatch Monte Carlo (fixed seed, 50 draws: the row; 200: the pair) and
# its hand sum, at tt only
MCBENCHES ?= mc200 mc pelgrom
MCCORNERS := $(filter tt,$(CORNERS))
# post-layout: the benches on the C views of both layouts at every corner, on
# the R+C views where scripts/pexcorners.tcl says (read from the pre-layout run
# when postsim starts), each on its corner's wiring; the Monte Carlo and its
# Pelgrom sum at tt. The second methods (xcheck.tcl's pairs compared in the
# view) where their primaries run on the R+C views: pexcorners.tcl -pairs adds
# them to a view's plan (on the C views: only them, the benches run everywhere)
PLAN        = $(TCLSH) $(TOP)/scripts/pexcorners.tcl -spec $(BLOCK)/spec.tcl -run $(RUN) -corners "$(CORNERS)" -pairs $(BLOCK)/xcheck.tcl
PEXBENCHES ?= op sweep startup
GRAD_SCH := $(RUN)/grad/bias_grad.spice

.DEFAULT_GOAL := help
.PHONY: help lint hand sim layout png drc lvs pex postsim check xcheck faults signoff clean \
        fault_lcheck_swap fault_lcheck_ring_gap fault_lcheck_tap fault_lcheck_limits \
        fault_lvs_ports fault_lvs_w_past fault_lvs_l_past

sim: ## pre-layout benches and their second methods at CORNERS (default: every corner), Monte Carlo at tt
	$(need_kit)
	@mkdir -p $(RUN)/grad
	$(TCLSH) $(BLOCK)/gradient.tcl -netlist $(BLOCK)/netlist/$(CELL).spice -out $(GRAD_SCH)
	@$(TCLSH) $(TOP)/scripts/made.tcl $(GRAD_SCH) $(BLOCK)/netlist/$(CELL).spice
	$(TCLSH) $(TOP)/scripts/runbench.tcl -block $(BLOCK) -cell $(CELL) -view sch -jobs $(JOBS) \
	  -netlist $(BLOCK)/netlist/$(CELL).spice -corners "$(CORNERS)" -benches "$(BENCHES) $(XBENCHES)" \
	  -also "$(MCBENCHES)" -also_corners "$(MCCORNERS)" \
	  -bench_netlist "grad $(GRAD_SCH) gradlin $(GRAD_SCH)" -out $(RUN)/sim

hand: ## hand analysis from the netlist sizes (the limits' basis), each figure held within 2x of the typical simulation
	$(need_kit)
	$(TCLSH) $(BLOCK)/hand.tcl -netlist $(BLOCK)/netlist/$(CELL).spice -results $(RUN)/sim/sch/tt/results.txt

layout: ## Magic builds bias_ring1 and bias_ring2, the layout check reads them back, its second method reads their rings from the GDS: runs/bias/ring<N>/{layout,lcheck}
	@+for r in $(RINGS); do $(CELLMK) CELL=bias_ring$$r layout lcheck || exit 1; done

png: ## pictures of both layouts (needs ImageMagick's convert): blocks/bias/bias_ring<N>.png
	@+for r in $(RINGS); do $(CELLMK) CELL=bias_ring$$r png || exit 1; done

drc: ## KLayout DRC of both layouts, full kit deck (density excluded only): runs/bias/ring<N>/drc/drc.txt
	@+fail=0; for r in $(RINGS); do $(CELLMK) CELL=bias_ring$$r drc || fail=1; done; exit $$fail

lvs: ## KLayout LVS of both layouts vs CDL from the one netlist (+ netgen), device counts: runs/bias/ring<N>/lvs/lvs.txt
	@+fail=0; for r in $(RINGS); do $(CELLMK) CELL=bias_ring$$r lvs || fail=1; done; exit $$fail

pex: ## Magic C and R+C extraction of both layouts; the benches' views and the gradient view: runs/bias/ring<N>/pex/
	@+for r in $(RINGS); do $(CELLMK) CELL=bias_ring$$r views || exit 1; done

postsim: ## the benches on both extracted views of both layouts: C (c1 c2) at every corner, R+C (rc1 rc2) at tt, each binding row's pre-layout worst corner and the speed extremes, each on its corner's wiring, the second methods where their primaries run on R+C; Monte Carlo and Pelgrom at tt
	$(need_kit)
	$(PLAN) -benches "$(PEXBENCHES)" -view rc1 -why 1
	@+for r in $(RINGS); do $(CELLMK) CELL=bias_ring$$r views > /dev/null || exit 1; done
	@fail=0; for r in $(RINGS); do for v in c rc; do \
	  if [ $$v = c ]; then gn="grad $(RUN)/ring$$r/pex/bias_c%EXT%_grad.spice gradlin $(RUN)/ring$$r/pex/bias_c%EXT%_grad.spice"; \
	    cs="$(CORNERS)"; b="$(PEXBENCHES) grad"; p=$$($(PLAN) -benches "$(PEXBENCHES) grad" -view c$$r -added 1) || exit 1; \
	  else gn=""; cs=""; b=""; p=$$($(PLAN) -benches "$(PEXBENCHES)" -view rc$$r) || exit 1; fi; \
	  $(TCLSH) $(TOP)/scripts/runbench.tcl -block $(BLOCK) -cell $(CELL) -view $$v$$r -jobs $(JOBS) \
	    -netlist $(RUN)/ring$$r/pex/bias_$$v%EXT%.spice -corners "$$cs" -benches "$$b" -plan "$$p" \
	    -bench_netlist "$$gn" -also "mc pelgrom" -also_corners "$(MCCORNERS)" -replace 1 -out $(RUN)/sim || fail=1; \
	done; done; exit $$fail

# Planted faults (tests/cases/faults/bias/*.tcl, each applied to a copy of one
# layout in runs/bias/ring<N>/faults/<name>/): the layout check must report it.
fault_lcheck_swap: ## planted fault: an IN1A and an IN1B finger trade drains (bias_ring1); the layout check must report the pattern and grad_pex miss at tt
	@+$(CELLMK) CELL=bias_ring1 fault_swap

fault_lcheck_ring_gap: ## planted fault: a slot cut in the NMOS bank's P+ ring diffusion, in both versions (bias_ring1, bias_ring2); the layout check and its GDS reading must report it open, with the place
	@+for r in $(RINGS); do $(CELLMK) CELL=bias_ring$$r fault_ring_gap || exit 1; done

fault_lcheck_tap: ## planted fault: one tap of the PMOS bank's N+ ring removed (bias_ring1); the layout check and its GDS reading must report too few taps
	@+$(CELLMK) CELL=bias_ring1 fault_tap

fault_lcheck_limits: ## the layout check and its GDS reading at their limits: a tap gap just inside and just past 1.5 um, a ring bridged by one grid step, cut by one, a piece of the wrong implant; a tap without its cut in the stream (the GDS reading) (tests/cases/bias/lcheck/)
	@+$(CELLMK) CELL=bias_ring1 lcheck_limits

# the LVS step's own damages (mk/layout.mk), on bias_ring1: the netlist is the
# same for both layouts, which differ in their rings only
fault_lvs_ports: ## planted fault: two ports (IN1A, IN1B) swapped in a copy of the netlist's .subckt line (bias_ring1 as drawn); LVS must fail on the port order
	@+$(CELLMK) CELL=bias_ring1 fault_lvs_ports

fault_lvs_w_past: ## planted fault: the first device's W x1.012 in a copy of the netlist (bias_ring1), just past the Netgen setup's 1 %; both LVS engines must flag it
	@+$(CELLMK) CELL=bias_ring1 fault_lvs_w_past

fault_lvs_l_past: ## planted fault: the first device's L x1.012 in a copy of the netlist (bias_ring1), just past the Netgen setup's 1 %; both LVS engines must flag it
	@+$(CELLMK) CELL=bias_ring1 fault_lvs_l_past

faults: fault_lcheck_swap fault_lcheck_ring_gap fault_lcheck_tap fault_lcheck_limits fault_lvs_ports fault_lvs_w_past fault_lvs_l_past ## all planted faults; each must be caught

# the main job's steps, in order (scripts/signoff.tcl runs them one at a time;
# tests/run.tcl runs them as tests in this order, from no run folder, so each
# step must make or name as a prerequisite whatever it reads that an earlier
# step does not write)
SIGNOFF := lint sim hand layout drc lvs pex postsim check xcheck
signoff: ## main job: lint, sim, hand analysis, layout and its check, DRC, LVS, extraction, post-layout sim, check, cross-checks
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/signoff.tcl -block $(CELL) -steps "$(SIGNOFF)" -corners "$(CORNERS)"

include $(TOP)/mk/block.mk
