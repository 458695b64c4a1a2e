# Oprail: analog blocks on IHP SG13G2. `make help` lists the targets.
include mk/env.mk
# every block; `make signoff` runs each, tests/run.tcl holds this list to blocks/*
BLOCKS := obuf ota2 bias

.DEFAULT_GOAL := help
.PHONY: help signoff test release runner-speed clean

help: ## list the targets (each block has its own: make -C blocks/<block> help)
	@grep -hE '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-13s %s\n", $$1, $$2}'

signoff: ## main job, the full sweep: every block's signoff at every corner and view (sim, DRC, LVS, extraction, post-layout sim, check, cross-checks as it has them); writes spec/signoff.txt, each row's worst corner, which make test runs at
	$(need_kit)
	@# every block runs even when one fails, so one log shows them all
	@fail=""; for b in $(BLOCKS); do $(MAKE) -C blocks/$$b signoff || fail="$$fail $$b"; done; \
	  echo "signoff: $(BLOCKS): reports in runs/<block>/report.md and runs/<block>/xcheck.md"; \
	  $(TCLSH) scripts/signoff.tcl -table "$(BLOCKS)"; \
	  test -z "$$fail" || { echo "signoff: FAILED:$$fail"; exit 1; }
	$(TCLSH) scripts/signoff.tcl -record "$(BLOCKS)" -out spec/signoff.txt

test: ## all tests (CI): every block's sign-off steps in order from no run folder, at tt, the speed extremes and each row's worst corner (scripts/ci_corners.tcl), pre- and post-layout; DRC, LVS, planted faults, handed cases, spec check
	$(TCLSH) tests/run.tcl

release: ## cut a release only while spec/not-yet-met.txt holds nothing but rows shown out of reach; refuses, naming the rest
	$(TCLSH) scripts/release.tcl -notmet spec/not-yet-met.txt

runner-speed: ## benchmark (not a test): the same bench runs with 1 job and with nproc jobs, wall times
	$(need_kit)
	$(TCLSH) scripts/runner_speed.tcl -jobs $(NPROC) -corners "tt ss_125_3v0 ff_m40_3v6"

clean: ## remove every run folder
	rm -rf $(RUNS)
