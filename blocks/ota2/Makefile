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
.PHONY: help hand lint sim layout drc lvs pex postsim check xcheck faults fault_drc_spacing fault_lvs_miller_open fault_spec_cc fault_lvs_limits signoff clean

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

# every device group's guard ring checked on the drawn layout (mk/layout.mk)
RING_CHECK := 1
include $(TOP)/mk/layout.mk

fault_spec_cc: ## planted fault: Miller cap width cut 4x in the netlist; the spec check must miss pm
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/fault_spec.tcl -block $(BLOCK) -cell $(CELL) -device XCC -param w \
	  -scale 0.25 -row pm -side loop.pm_deg -benches "op loop" -out $(RUN)/faults/spec_cc

fault_drc_spacing: $(GDS) $(DRC_RULES) ## planted fault: a 2 um stretch of the INP track dragged to 0.15 um from the INN track; KLayout DRC must name M3.b
	$(call fault_drc,drc_spacing)

fault_lvs_miller_open: $(GDS) ## planted fault: the Miller cap's wire cut; KLayout LVS must report a mismatch
	$(call fault_lvs,lvs_miller_open)

# the LVS step at its size limits (the past cases are mk/layout.mk's
# fault_lvs_w_past and fault_lvs_l_past, x1.012): inside the Netgen setup's
# 1 % Netgen matches and the KLayout deck's exact compare must still fail the step
fault_lvs_limits: $(GDS) ## the LVS step at its size limits: XMP6 W x1.008 and XMN7 L x1.008 (inside the Netgen setup's 1 %) and XMP6 W +5 nm (one grid step): Netgen matches, the KLayout deck must flag each and the step fail
	$(call fault_lvs_netlist,lvs_w_inside,-scale XMP6 w 1.008 parameter_klayout)
	$(call fault_lvs_netlist,lvs_l_inside,-scale XMN7 l 1.008 parameter_klayout)
	$(call fault_lvs_netlist,lvs_w_grid,-scale XMP6 w 1.0001 parameter_klayout)

faults: fault_drc_spacing fault_lvs_miller_open fault_spec_cc fault_lvs_ports fault_lvs_w_past fault_lvs_l_past fault_lvs_limits ## all planted faults; each must be caught

# the main job's steps, in order (scripts/signoff.tcl runs them one at a time;
# tests/run.tcl runs them as tests in this order, from no run folder, so each
# step must make or name as a prerequisite whatever it reads that an earlier
# step does not write)
SIGNOFF := lint sim hand layout drc lvs pex postsim check xcheck
signoff: ## main job: lint, sim, hand analysis, layout, DRC, LVS, extraction, post-layout sim, check, cross-checks
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/signoff.tcl -block $(CELL) -steps "$(SIGNOFF)" -corners "$(CORNERS)"

include $(TOP)/mk/block.mk
