# Targets every block has, the same way: help, lint, check, xcheck, clean.
# Included by a block Makefile after env.mk, with CELL, BLOCK, RUN and CORNERS set.
.PHONY: help lint check xcheck tstep mutate clean

help: ## list the targets
	@grep -hE '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-22s %s\n", $$1, $$2}'

lint: ## the netlist holds kit devices only (no ideal source, switch, E/G, behavioural R)
	$(TCLSH) $(TOP)/scripts/lint_netlist.tcl $(BLOCK)/netlist/$(CELL).spice $(CELL)

check: ## compare every result with the spec table; print the not-yet-met list: runs/<block>/report.md
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/check.tcl -spec $(BLOCK)/spec.tcl -cell $(CELL) -run $(RUN) \
	  -notmet $(TOP)/spec/not-yet-met.txt -corners "$(CORNERS)" -report $(RUN)/report.md -verdicts $(RUN)/verdicts.txt

xcheck: ## every figure against its second method (xcheck.tcl): runs/<block>/xcheck.md
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/xcheck.tcl -pairs $(BLOCK)/xcheck.tcl -run $(RUN) -corners "$(CORNERS)" \
	  -report $(RUN)/xcheck.md

clean: ## remove this block's run folder
	rm -rf $(RUN)

# benches whose maximum step must resolve the loop's fastest dynamics (the
# block sets it: obuf's ringing benches)
TSTEP_F20 ?=
tstep: ## every transient figure rerun with its maximum time step halved at tt and its worst corner; must hold within its cross-check tolerance: runs/<block>/tstep.md
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/tstep.tcl -block $(BLOCK) -cell $(CELL) -run $(RUN) -jobs $(JOBS) \
	  -f20 "$(TSTEP_F20)" -report $(RUN)/tstep.md

# the pairs' power: each cross-check pair against its primary doubled and
# halved must disagree at every cell it compares
mutate: ## each cross-check pair against its primary x2 and x0.5 must disagree at every cell it compares (dB: +-6.02 dB): runs/<block>/mutate.md
	$(need_kit)
	$(TCLSH) $(TOP)/scripts/mutate.tcl -pairs $(BLOCK)/xcheck.tcl -run $(RUN) -corners "$(CORNERS)" -report $(RUN)/mutate.md
