# obuf: the OPRAIL 3.3 V rail-to-rail class-AB output buffer. `make help` lists the targets.
CELL    := obuf
include ../../mk/env.mk
BLOCK   := $(CURDIR)
RUN     := $(RUNS)/$(CELL)
CORNERS ?= $(ALLCORNERS)
# benches at every corner, and their second methods (xcheck.tcl pairs them)
BENCHES ?= op loop ring swing thd psrr cmrr noise gmcm loadstep linestep startup
XBENCHES ?= ol iqtran swingcl thdfft pelgrom noisesum gmcm_fd loadstep_ss loadstep_tr linestep_ss startup_iq
# local-mismatch Monte Carlo (fixed seeds, 50 draws) at tt only
MCBENCHES ?= mc thdmc thdqs
MCCORNERS := $(filter tt,$(CORNERS))
# post-layout: every bench on both extracted views at tt and the four extreme
# corners (spec.tcl's pexcorners), the offset Monte Carlo at tt; but gmcm, which
# reads the gm of XMN1/XMP1 by name (the extraction splits them into finger units)
PEXBENCHES := $(filter-out gmcm,$(BENCHES))
PEXCORNERS := $(filter $(shell echo 'source $(CURDIR)/spec.tcl; puts $$pexcorners' | $(TCLSH)),$(CORNERS))
# the load current the output and supply wiring must carry (metal_width.tcl):
# 2 mA into 2 kOhm at the rails plus 20 pF x the slew rate (~5.5 V/us), rounded up
WIDTH_OPTS := -current 2.2 -nets "VDD VSS OUT"
# the committed picture: 4 px per um keeps a 230 um wide cell's PNG small
PNG_PX_PER_UM := 4

.DEFAULT_GOAL := help
.PHONY: help size lint sim postsim width prepost check xcheck faults signoff clean \
        fault_spec_wpo fault_drc_spacing fault_lvs_miller_open fault_pex_miller_open fault_lvs_short \
        fault_lvs_finger_drop fault_width_neck

size: ## sizing as code: size.tcl rewrites the netlist in runs/obuf/size, must equal the committed one; predictions vs tt
	$(need_kit)
	$(TCLSH) $(BLOCK)/size.tcl -write -out $(RUN)/size/obuf.spice -results $(RUN)/sim/sch/tt/results.txt
	@cmp -s $(RUN)/size/obuf.spice $(BLOCK)/netlist/$(CELL).spice \
	  && echo "size: netlist/$(CELL).spice is what size.tcl writes" \
	  || { diff $(BLOCK)/netlist/$(CELL).spice $(RUN)/size/obuf.spice | head -20; \
	       echo "size FAIL: netlist/$(CELL).spice differs from size.tcl's (run: tclsh size.tcl -write)"; exit 1; }

sim: ## pre-layout benches and their second methods at CORNERS (default: every corner), Monte Carlo at tt
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/runbench.tcl -block $(BLOCK) -cell $(CELL) -view sch -jobs $(JOBS) \
	  -netlist $(BLOCK)/netlist/$(CELL).spice -corners "$(CORNERS)" -benches "$(BENCHES) $(XBENCHES)" \
	  -also "$(MCBENCHES)" -also_corners "$(MCCORNERS)" -out $(RUN)/sim

postsim: pex ## every bench on both extracted views (c, rc) at the post-layout corners; offset Monte Carlo at tt
	for v in c rc; do \
	  $(TCLSH) $(TOP)/scripts/runbench.tcl -block $(BLOCK) -cell $(CELL) -view $$v -jobs $(JOBS) \
	    -netlist $(RUN)/pex/$(CELL)_$$v.spice -corners "$(PEXCORNERS)" -benches "$(PEXBENCHES)" \
	    -also "mc" -also_corners "$(MCCORNERS)" -out $(RUN)/sim || exit 1; \
	done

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
	$(TCLSH) $(TOP)/scripts/prepost.tcl -spec $(BLOCK)/spec.tcl -run $(RUN) -corners "$(PEXCORNERS)" \
	  -report $(RUN)/prepost.md

include $(TOP)/mk/layout.mk

# The client's first planted fault: the output PMOS cut to a quarter of its
# width cannot hold OUT within 150 mV of VDD into 2 kOhm; it bites at the slow,
# hot, low-supply corner (least drive), where the swing bench runs.
fault_spec_wpo: ## planted fault: output PMOS width cut 4x in the netlist; the spec check must miss swing (high side)
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/fault_spec.tcl -block $(BLOCK) -cell $(CELL) -device XMPO -param w \
	  -scale 0.25 -row swing -side swing.swing_hi_mv -benches "swing" -corners "ss_125_3v0" -out $(RUN)/faults/spec_wpo

# Layout faults (tests/cases/faults/obuf/*.tcl, each in its own run folder)
fault_drc_spacing: $(GDS) ## planted fault: a Metal3 piece 0.15 um from the INP track; KLayout DRC must name M3.b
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

faults: fault_spec_wpo fault_drc_spacing fault_lvs_miller_open fault_pex_miller_open fault_lvs_short fault_lvs_finger_drop fault_width_neck ## all planted faults; each must be caught

signoff: lint sim drc lvs width postsim check xcheck prepost ## main job: benches, DRC, LVS, metal widths, extraction, post-layout, spec check, cross-checks

include $(TOP)/mk/block.mk
