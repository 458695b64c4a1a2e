# Oprail: analog blocks on IHP SG13G2. `make help` lists the targets.
include mk/env.mk
BLOCKS := obuf

.DEFAULT_GOAL := help
.PHONY: help signoff test runner-speed clean

help: ## list the targets (each block has its own: make -C blocks/<block> help)
	@grep -hE '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-10s %s\n", $$1, $$2}'

signoff: ## main job: every block at the typical corner: sim, DRC, LVS, extraction, post-layout sim, check
	$(need_kit)
	@for b in $(BLOCKS); do $(MAKE) -C blocks/$$b signoff CORNERS=tt || exit 1; done
	@echo "signoff: reports in runs/<block>/report.md"

test: ## all tests: three corners pre- and post-layout, DRC, LVS, planted faults, spec check
	$(TCLSH) tests/run.tcl

runner-speed: ## benchmark (not a test): the same bench runs with 1 job and with nproc jobs, wall times
	$(need_kit)
	$(TCLSH) scripts/runner_speed.tcl -jobs $(NPROC)

clean: ## remove every run folder
	rm -rf $(RUNS)
