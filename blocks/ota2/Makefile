# ota2: two-stage Miller OTA, the small form of the buffer kept as a block of its own. `make help` lists the targets.
CELL    := ota2
include ../../mk/env.mk
BLOCK   := $(CURDIR)
RUN     := $(RUNS)/$(CELL)
CORNERS ?= $(ALLCORNERS)
BENCHES ?= op loop
# second methods for every figure (xcheck.tcl pairs them), on every view: they
# see only the pins
XBENCHES ?= ol iqtran

.DEFAULT_GOAL := help
.PHONY: help hand lint sim layout drc lvs pex postsim check xcheck faults fault_drc_spacing fault_lvs_miller_open fault_spec_cc signoff clean

sim: ## pre-layout benches and their second methods at CORNERS (default: every corner of spec/corners.tcl)
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/runbench.tcl -block $(BLOCK) -cell $(CELL) -view sch \
	  -netlist $(BLOCK)/netlist/$(CELL).spice -corners "$(CORNERS)" -benches "$(BENCHES) $(XBENCHES)" \
	  -out $(RUN)/sim -jobs $(JOBS)

postsim: pex ## the same benches on the extracted views (c and rc)
	$(TCLSH) $(TOP)/scripts/runbench.tcl -block $(BLOCK) -cell $(CELL) -view c \
	  -netlist $(RUN)/pex/$(CELL)_c%EXT%.spice -corners "$(CORNERS)" -benches "$(BENCHES) $(XBENCHES)" -replace 1 -out $(RUN)/sim -jobs $(JOBS)
	$(TCLSH) $(TOP)/scripts/runbench.tcl -block $(BLOCK) -cell $(CELL) -view rc \
	  -netlist $(RUN)/pex/$(CELL)_rc%EXT%.spice -corners "$(CORNERS)" -benches "$(BENCHES) $(XBENCHES)" -replace 1 -out $(RUN)/sim -jobs $(JOBS)

hand: ## hand analysis from the netlist sizes, each figure held within 2x (6 dB, 10 deg) of the typical simulation
	$(need_kit)
	$(TCLSH) $(BLOCK)/hand.tcl -netlist $(BLOCK)/netlist/$(CELL).spice -results $(RUN)/sim/sch/tt/results.txt

include $(TOP)/mk/layout.mk

fault_spec_cc: ## planted fault: Miller cap width cut 4x in the netlist; the spec check must miss pm
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/fault_spec.tcl -block $(BLOCK) -cell $(CELL) -device XCC -param w \
	  -scale 0.25 -row pm -side loop.pm_deg -benches "op loop" -out $(RUN)/faults/spec_cc

fault_drc_spacing: $(GDS) ## planted fault: a 2 um stretch of the INP track dragged to 0.15 um from the INN track; KLayout DRC must name M3.b
	$(call fault_drc,drc_spacing)

fault_lvs_miller_open: $(GDS) ## planted fault: the Miller cap's wire cut; KLayout LVS must report a mismatch
	$(call fault_lvs,lvs_miller_open)

faults: fault_drc_spacing fault_lvs_miller_open fault_spec_cc ## all planted faults; each must be caught

# the main job's steps, in order (scripts/signoff.tcl runs them one at a time)
SIGNOFF := lint sim drc lvs postsim check xcheck
signoff: ## main job: lint, sim, DRC, LVS, extraction, post-layout sim, check, cross-checks
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/signoff.tcl -block $(CELL) -steps "$(SIGNOFF)" -corners "$(CORNERS)"

include $(TOP)/mk/block.mk
