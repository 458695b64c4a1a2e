# obuf: the OPRAIL 3.3 V rail-to-rail class-AB output buffer. `make help` lists the targets.
# Schematic level: the layout comes with its own issue (the physical flow runs on ota2 meanwhile).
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

.DEFAULT_GOAL := help
.PHONY: help size lint sim check xcheck faults fault_spec_wpo signoff clean

help: ## list the targets
	@grep -hE '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-10s %s\n", $$1, $$2}'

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

check: ## compare every result with the spec table; print the not-yet-met list
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/check.tcl -spec $(BLOCK)/spec.tcl -cell $(CELL) -run $(RUN) \
	  -notmet $(TOP)/spec/not-yet-met.txt -corners "$(CORNERS)" -report $(RUN)/report.md

xcheck: ## every figure against its second method (xcheck.tcl): runs/obuf/xcheck.md
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/xcheck.tcl -pairs $(BLOCK)/xcheck.tcl -run $(RUN) -corners "$(CORNERS)" \
	  -report $(RUN)/xcheck.md

lint: ## the netlist holds kit devices only (no ideal source, switch, E/G, behavioural R)
	$(TCLSH) $(TOP)/scripts/lint_netlist.tcl $(BLOCK)/netlist/$(CELL).spice $(CELL)

# The client's first planted fault: the output PMOS cut to a quarter of its
# width cannot hold OUT within 150 mV of VDD into 2 kOhm; it bites at the slow,
# hot, low-supply corner (least drive), where the swing bench runs.
fault_spec_wpo: ## planted fault: output PMOS width cut 4x in the netlist; the spec check must miss swing (high side)
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/fault_spec.tcl -block $(BLOCK) -cell $(CELL) -device XMPO -param w \
	  -scale 0.25 -row swing -side swing.swing_hi_mv -benches "swing" -corners "ss_125_3v0" -out $(RUN)/faults/spec_wpo

faults: fault_spec_wpo ## all planted faults of the schematic; each must be caught

signoff: sim check xcheck ## main job at schematic level: benches, spec check, cross-checks

clean: ## remove this block's run folder
	rm -rf $(RUN)
