# obuf: the OPRAIL 3.3 V rail-to-rail class-AB output buffer. `make help` lists the targets.
CELL    := obuf
include ../../mk/env.mk
BLOCK   := $(CURDIR)
RUN     := $(RUNS)/$(CELL)
CORNERS ?= $(ALLCORNERS)
# benches at every corner, and their second methods (xcheck.tcl pairs them);
# the slow ones first (runbench starts the runs in this order)
BENCHES ?= ring step thd loadstep loop op swing psrr cmrr noise gmcm linestep startup
XBENCHES ?= steptr stepfd thdfour thdfft ol loadstep_ss loadstep_tr linestep_ss startup_iq noisesum iqtran swingcl pelgrom gmcm_fd
# local-mismatch Monte Carlo (fixed seeds, 50 draws) at tt only
MCBENCHES ?= mc thdmc thdqs
MCCORNERS := $(filter tt,$(CORNERS))
# post-layout, view c (C only, fingers merged: fast) at every corner, each on
# its corner's wiring (spec/corners.tcl's ext): the benches the post-layout rows
# read (spec.tcl's *_pex) and the offset and THD Monte Carlo at tt. View rc (R+C,
# flat: every finger apart; ~8x slower than the schematic): the benches of the
# binding rows held there, at tt, at each binding row's pre-layout worst corner
# and at the speed extremes (scripts/pexcorners.tcl reads them from the
# pre-layout run when postsim starts: the corners follow the design).
PEXBENCHES := ring step thd loop op swing
PEXMC      := mc thdmc thdqs pelgrom
RCBENCHES  := ring thd loop swing op
# the second methods (xcheck.tcl's pairs compared in the view) where their
# primaries' rows bite: on the C view at the R+C plan's corners (the primaries
# run everywhere there), on the R+C view at tt (one R+C run of a second method
# costs eight schematic ones)
PLAN        = $(TCLSH) $(TOP)/scripts/pexcorners.tcl -spec $(BLOCK)/spec.tcl -run $(RUN) -corners "$(CORNERS)" -pairs $(BLOCK)/xcheck.tcl
CPLAN       = $(shell $(PLAN) -benches "$(PEXBENCHES)" -view c -added 1)
RCPLAN      = $(shell $(PLAN) -benches "$(RCBENCHES)" -view rc -pairs_at tt)
PEX_C_MERGE := 1
# the load current the output and supply wiring must carry (metal_width.tcl):
# 2 mA into 2 kOhm at the rails plus 20 pF x the slew rate (~5.5 V/us), rounded up
WIDTH_OPTS := -current 2.2 -nets "VDD VSS OUT"
# the benches that must resolve a ring: their step is held to 1/(20 loop.f20_mhz)
TSTEP_F20 := ring step steptr
# the committed picture: 4 px per um keeps a 230 um wide cell's PNG small
PNG_PX_PER_UM := 4

.DEFAULT_GOAL := help

# every device group's guard ring checked on the drawn layout (mk/layout.mk)
RING_CHECK := 1
# the group of a unit is its block, the first part of its name (NO_XMNO_0_1)
RING_GROUP := ^([A-Z0-9]+)_
# included before the targets: a prerequisite is expanded where it is read,
# and $(GDS) is empty before this line (width once had no prerequisite)
include $(TOP)/mk/layout.mk
.PHONY: help size hand lint sim postsim width prepost check xcheck faults signoff clean \
        fault_spec_wpo fault_spec_ring fault_spec_landed fault_drc_spacing fault_lvs_miller_open fault_pex_miller_open fault_lvs_short \
        fault_lvs_finger_drop fault_width_neck fault_ring_taps

size: ## sizing as code: size.tcl rewrites the netlist in runs/obuf/size, must equal the committed one; predictions vs tt
	$(need_kit)
	$(TCLSH) $(BLOCK)/size.tcl -write -out $(RUN)/size/obuf.spice -results $(RUN)/sim/sch/tt/results.txt
	@cmp -s $(RUN)/size/obuf.spice $(BLOCK)/netlist/$(CELL).spice \
	  && echo "size: netlist/$(CELL).spice is what size.tcl writes" \
	  || { diff $(BLOCK)/netlist/$(CELL).spice $(RUN)/size/obuf.spice | head -20; \
	       echo "size FAIL: netlist/$(CELL).spice differs from size.tcl's (run: tclsh size.tcl -write)"; exit 1; }

hand: ## hand analysis (size.tcl's predictions) held to the typical simulation: each figure within 2x (6 dB, 10 deg), scripts/handcheck.tcl
	$(need_kit)
	$(TCLSH) $(BLOCK)/size.tcl -results $(RUN)/sim/sch/tt/results.txt -check
	@# and it fails on a results file that lacks a figure it holds (thd)
	@mkdir -p $(RUN)/size && grep -v '^thd\.thd_db ' $(RUN)/sim/sch/tt/results.txt > $(RUN)/size/results_no_thd.txt
	@! $(TCLSH) $(BLOCK)/size.tcl -results $(RUN)/size/results_no_thd.txt -check > $(RUN)/size/no_thd.log 2>&1 \
	  || { echo "hand: the check passed without the THD figure"; exit 1; }
	@grep -q 'thd (thd.thd_db)' $(RUN)/size/no_thd.log && echo "hand: without the THD figure the check fails, naming it"

sim: ## pre-layout benches and their second methods at CORNERS (default: every corner), Monte Carlo at tt
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/runbench.tcl -block $(BLOCK) -cell $(CELL) -view sch -jobs $(JOBS) \
	  -netlist $(BLOCK)/netlist/$(CELL).spice -corners "$(CORNERS)" -benches "$(BENCHES) $(XBENCHES)" \
	  -also "$(MCBENCHES)" -also_corners "$(MCCORNERS)" -out $(RUN)/sim

postsim: pex ## the post-layout rows' benches on the C view at every corner (with the Monte Carlo at tt), the binding rows' on the R+C view at tt, each binding row's pre-layout worst corner and the speed extremes; the second methods where their primaries bite (R+C: tt); each on its corner's wiring
	$(PLAN) -benches "$(RCBENCHES)" -view rc -pairs_at tt -why 1
	$(TCLSH) $(TOP)/scripts/runbench.tcl -block $(BLOCK) -cell $(CELL) -view c -jobs $(JOBS) \
	  -netlist $(RUN)/pex/$(CELL)_c%EXT%.spice -corners "$(CORNERS)" -benches "$(PEXBENCHES)" -plan "$(CPLAN)" \
	  -also "$(PEXMC)" -also_corners "$(MCCORNERS)" -replace 1 -out $(RUN)/sim
	$(TCLSH) $(TOP)/scripts/runbench.tcl -block $(BLOCK) -cell $(CELL) -view rc -jobs $(JOBS) \
	  -netlist $(RUN)/pex/$(CELL)_rc%EXT%.spice -corners "" -benches "" -plan "$(RCPLAN)" -replace 1 -out $(RUN)/sim

width: $(GDS) ## the load current's metal (OUT, VDD, VSS) against the kit's current-density rules: runs/obuf/width.txt
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/metal_width.tcl $(GDS) $(CELL) $(RUN)/width.txt $(WIDTH_OPTS)
	@# the check bites at its limit on this geometry: the paths are drawn 1.2 um wide
	@# (2 mA/um: 2.40 mA), so 2.40 mA must pass and 2.41 mA must fail
	$(TCLSH) $(TOP)/scripts/metal_width.tcl $(GDS) $(CELL) $(RUN)/width_at.txt -current 2.40 > /dev/null
	! $(TCLSH) $(TOP)/scripts/metal_width.tcl $(GDS) $(CELL) $(RUN)/width_past.txt -current 2.41 > /dev/null
	@echo "width: passes at 2.40 mA, fails at 2.41 mA (1.2 um paths)"

prepost: ## every figure before and after layout, side by side with the shift: runs/obuf/prepost.md
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/prepost.tcl -spec $(BLOCK)/spec.tcl -run $(RUN) -corners "$(CORNERS)" \
	  -report $(RUN)/prepost.md

# The client's first planted fault: the output PMOS cut to a quarter of its
# width cannot hold OUT within 150 mV of VDD into 2 kOhm. The swing bench runs
# at every corner the swing row is held at (all of them), so the check, not the
# fault, finds where it bites (the slow, hot corners: least drive).
fault_spec_wpo: ## planted fault: output PMOS width cut 4x in the netlist; the spec check must miss swing (high side)
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/fault_spec.tcl -block $(BLOCK) -cell $(CELL) -device XMPO -param w \
	  -scale 0.25 -row swing -side swing.swing_hi_mv -benches "swing" -corners "$(ALLCORNERS)" -out $(RUN)/faults/spec_wpo

# A buffer that rings: the damping branch of the NMOS output gate removed
# (its cap), so the gate loop through the cascoded Miller cap has nothing but
# the cascode's 1/gm to damp it; at 1 mA sunk it oscillates near 90 MHz when
# cold. The ring bench (transient, 0.3 ns) and the gain-margin rows (loop
# gain, every crossing) must both miss it at the cold corners.
fault_spec_ring: ## planted fault: the damping cap XCDB of the NMOS output gate removed; ring and gain_margin must miss (ff and ss, -40 C, 3.0 V)
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/fault_spec.tcl -block $(BLOCK) -cell $(CELL) -device XCDB -remove 1 \
	  -row "ring gain_margin" -benches "loop ring" -corners "ff_m40_3v0 ss_m40_3v0" -out $(RUN)/faults/spec_ring

# The netlist as landed before issue 11 (tests/cases/obuf/obuf_landed.spice)
# oscillated at ff_m40_3v0 while sinking 1 mA, and the ring bench of that time
# (2 ns steps) read 3e-8 mV there: the benches as they are now must fail it.
fault_spec_landed: ## the netlist landed before issue 11 (it oscillates): ring and gain_margin must miss at ff_m40_3v0
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/fault_spec.tcl -block $(BLOCK) -cell $(CELL) -netlist $(TOP)/tests/cases/obuf/obuf_landed.spice \
	  -row "ring gain_margin" -benches "loop ring" -corners "ff_m40_3v0" -out $(RUN)/faults/spec_landed

# Layout faults (tests/cases/faults/obuf/*.tcl, each in its own run folder)
fault_drc_spacing: $(GDS) $(DRC_RULES) ## planted fault: a 2 um stretch of the INP track dragged to 0.15 um from the INN track; KLayout DRC must name M3.b
	$(call fault_drc,drc_spacing)

fault_lvs_miller_open: $(GDS) ## planted fault: the Miller cap XCMA's tab cut; KLayout LVS must report a mismatch
	$(call fault_lvs,lvs_miller_open)

fault_pex_miller_open: $(GDS) ## the same cut, extracted: the loop bench on it must miss pm_pex at tt
	$(call fault_pex,lvs_miller_open,pm_pex,loop,tt)

fault_lvs_short: $(GDS) ## planted fault: OUT shorted to vbpab (class-AB control gates); KLayout LVS must report it
	$(call fault_lvs,lvs_short)

fault_lvs_finger_drop: $(GDS) ## planted fault: one XMPO finger dropped; LVS must report a W mismatch, counts equal
	$(call fault_lvs,lvs_finger_drop)

fault_width_neck: $(GDS) ## planted fault: the OUT track necked to 0.4 um; the metal-width check must fail there
	$(call fault_width,width_neck)

fault_ring_taps: $(GDS) ## planted fault: the taps along the top of the output NMOS block's guard ring (NO) removed, the ring still closed; the ring check must report too few taps there
	$(call fault_rings,ring_taps)
	@# and the ring check on nothing (the layout removed) is an error, never a pass
	@rm -rf $(RUN)/faults/ring_none && mkdir -p $(RUN)/faults/ring_none
	@cd $(RUN)/faults/ring_none && CELL=$(CELL) GROUP='$(RING_GROUP)' $(MAGICB) $(S)/ring_check.tcl > ringcheck.log 2>&1; \
	  test $$? -eq 2 && grep -q 'ring_check: no $(CELL).mag' ringcheck.log \
	  && echo "ring check without the layout: an error, as it should be" || { echo "ring check without the layout did not fail"; exit 1; }

faults: fault_spec_wpo fault_spec_ring fault_spec_landed fault_drc_spacing fault_lvs_miller_open fault_pex_miller_open fault_lvs_short fault_lvs_finger_drop fault_width_neck fault_ring_taps fault_lvs_ports fault_lvs_w_past fault_lvs_l_past ## all planted faults; each must be caught

# the main job's steps, in order (scripts/signoff.tcl runs them one at a time;
# tests/run.tcl runs them as tests in this order, from no run folder, so each
# step must make or name as a prerequisite whatever it reads that an earlier
# step does not write)
SIGNOFF := lint sim size hand layout drc lvs width pex postsim check xcheck tstep prepost
signoff: ## main job: benches, sizing, hand analysis, layout, DRC, LVS, metal widths, extraction, post-layout, spec check, cross-checks, time steps
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/signoff.tcl -block $(CELL) -steps "$(SIGNOFF)" -corners "$(CORNERS)"

include $(TOP)/mk/block.mk
