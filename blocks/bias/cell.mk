# cell.mk: the physical steps of one layout of bias (bias_ring1 or bias_ring2)
# through mk/layout.mk, which is generic over one CELL. The bias Makefile runs
# it once per ring version: make -f cell.mk CELL=bias_ring<N> <target>.
# Both cells come from one netlist (netlist/bias.spice) and one layout script
# (layout/bias.tcl, the ring style read from the cell name); the physical run
# folder of each is runs/bias/ring<N>/.
include ../../mk/env.mk
BLOCK := $(CURDIR)
RING  := $(patsubst bias_ring%,%,$(CELL))
RUN   := $(RUNS)/bias/ring$(RING)
# the netlist under the cell's name: the KLayout deck compares the top circuit
# by name, and pex_pins.tcl holds each extracted view to ".subckt CELL"
override NETLIST := $(RUN)/$(CELL).spice
override LAYSRC  := $(BLOCK)/layout/bias.tcl
.DEFAULT_GOAL := layout
.PHONY: lcheck views

include $(TOP)/mk/layout.mk

$(NETLIST): $(BLOCK)/netlist/bias.spice
	@mkdir -p $(RUN)
	$(TCLSH) $(BLOCK)/rename.tcl $< bias $(CELL) $@
	@$(MADE) $@ $<
$(GDS): $(BLOCK)/layout/pattern.tcl

# the layout check (scripts/layout_check.tcl) on a copy of the drawn cell:
# runs/bias/ring<N>/lcheck/lcheck.txt (lcheck_problems) and fingers.txt; and
# its second method, the rings and taps read from the GDS stream
# (scripts/gds_rings.tcl): lcheck/gdsring.txt (ring_problems; xcheck lcheck<N>)
GDSRING = $(TCLSH) $(S)/gds_rings.tcl -gds $(1)/$(CELL).gds -cell $(CELL) -pattern $(PATTERN) -rings $(RING) -out $(2)/gdsring.txt > $(2)/gdsring.log 2>&1
lcheck: $(GDS)
	$(need_kit)
	rm -rf $(RUN)/lcheck && mkdir -p $(RUN)/lcheck
	cp $(LAY)/*.mag $(RUN)/lcheck/
	cd $(RUN)/lcheck && CELL=$(CELL) RINGS=$(RING) PATTERN=$(BLOCK)/layout/pattern.tcl \
	  $(MAGICB) $(S)/layout_check.tcl > lcheck.log 2>&1; rc=$$?; \
	  grep '^lcheck:' lcheck.log | sed 's/^lcheck: /lcheck $(CELL): /'; \
	  test -s lcheck.txt || { tail -5 lcheck.log; exit 1; }; \
	  $(call GDSRING,$(LAY),$(RUN)/lcheck); rg=$$?; \
	  grep '^gds_rings: \(  \|ring_problems\)' gdsring.log | sed 's/^gds_rings: /gdsring $(CELL): /'; \
	  test $$rg -le 1 -a -s gdsring.txt || { tail -5 gdsring.log; exit 1; }; \
	  for f in lcheck.txt fingers.txt gdsring.txt; do $(MADE) $$f $(LAYOUT) $(PATTERN) || exit 1; done; \
	  test $$rc -eq 0 -a $$rg -eq 0

# the views the benches run on after extraction (the subcircuit named bias,
# as the benches call it): runs/bias/ring<N>/pex/bias_{c,rc}.spice, the
# gradient view of the C extraction from the layout check's finger list, and
# the wiring capacitance of the bank's nets (netcap.txt: the version comparison)
# (each interconnect corner's views too: bias_c_hrhc.spice, bias_c_hrhc_grad.spice, ...)
views: pex lcheck
	for n in $(PEX_VIEWS); do \
	  $(TCLSH) $(BLOCK)/rename.tcl $(RUN)/pex/$(CELL)_$$n.spice $(CELL) bias $(RUN)/pex/bias_$$n.spice || exit 1; \
	  $(MADE) $(RUN)/pex/bias_$$n.spice $(RUN)/pex/$(CELL)_$$n.spice || exit 1; \
	  case $$n in c*) $(TCLSH) $(BLOCK)/gradient.tcl -netlist $(RUN)/pex/bias_$$n.spice -fingers $(RUN)/lcheck/fingers.txt \
	    -out $(RUN)/pex/bias_$${n}_grad.spice || exit 1; \
	    $(MADE) $(RUN)/pex/bias_$${n}_grad.spice $(RUN)/pex/bias_$$n.spice $(RUN)/lcheck/fingers.txt || exit 1;; esac; \
	done
	$(TCLSH) $(BLOCK)/netcap.tcl $(RUN)/pex/bias_c.spice bias $(RUN)/pex/netcap.txt

# ---- planted faults and the layout check's limit cases ------------------------
override FAULTS := $(TOP)/tests/cases/faults/bias
PATTERN := $(BLOCK)/layout/pattern.tcl
# the layout check in folder $(1) (holding the .mag files)
LCHECK = cd $(1) && CELL=$(CELL) RINGS=$(RING) PATTERN=$(PATTERN) $(MAGICB) $(S)/layout_check.tcl > lcheck.log 2>&1

# the changed layout (mk/layout.mk's fault_layout, in faults/NAME) read back by
# the layout check, which must report a problem holding the fault's expected text
define fault_lcheck
	$(call fault_layout,$(1),save)
	mkdir -p $(FDIR)/lcheck && cp $(FDIR)/layout/*.mag $(FDIR)/lcheck/
	-$(call LCHECK,$(FDIR)/lcheck)
	$(TCLSH) $(S)/fault_verdict.tcl $(1) lcheck $(FDIR)/lcheck/lcheck.txt $(FDIR)/layout/expect.txt
endef
# the changed layout's GDS stream read by gds_rings.tcl (the second method of
# the rings and taps): it must report the same problem
define fault_gdsring
	-$(call GDSRING,$(FDIR)/layout,$(FDIR)/lcheck)
	$(TCLSH) $(S)/fault_verdict.tcl $(1) lcheck $(FDIR)/lcheck/gdsring.txt $(FDIR)/layout/expect.txt
endef
# KLayout LVS on the changed layout, for information: these faults keep every
# device and net, so it still matches (why the layout check exists)
define fault_lvs_info
	mkdir -p $(FDIR)/lvs
	$(TCLSH) $(S)/spice2cdl.tcl $(NETLIST) $(FDIR)/lvs/$(CELL).cdl > /dev/null
	$(PYTHON_EXE) $(RUN_LVS) --layout=$(FDIR)/layout/$(CELL).gds --netlist=$(FDIR)/lvs/$(CELL).cdl \
	  --topcell=$(CELL) --run_mode=deep --run_dir=$(FDIR)/lvs > $(FDIR)/lvs/run_lvs.log 2>&1 || true
	-@$(TCLSH) $(S)/lvs_report.tcl $(FDIR)/lvs $(CELL) $(FDIR)/lvs/$(CELL).cdl $(FDIR)/lvs/lvs.txt > /dev/null
	@echo "fault $(1): KLayout LVS on the changed layout (information): $$(tr '\n' ' ' < $(FDIR)/lvs/lvs.txt)"
endef

.PHONY: fault_swap fault_ring_gap fault_tap lcheck_limits
SW = $(RUN)/faults/swap
fault_swap: $(GDS) $(NETLIST)
	$(call fault_lcheck,swap)
	$(call fault_lvs_info,swap)
	@# the mirror figure: the changed layout extracted (C), its gradient view from
	@# the check's finger list, the gradient bench at tt; grad_pex must miss
	mkdir -p $(SW)/pex && cp $(SW)/layout/*.mag $(SW)/pex/
	cd $(SW)/pex && CELL=$(CELL) PEX=c $(MAGICB) $(S)/mag_pex.tcl > extract.log 2>&1
	$(TCLSH) $(BLOCK)/rename.tcl $(SW)/pex/$(CELL)_c.spice $(CELL) bias $(SW)/pex/bias_c.spice
	$(TCLSH) $(BLOCK)/gradient.tcl -netlist $(SW)/pex/bias_c.spice -fingers $(SW)/lcheck/fingers.txt \
	  -out $(SW)/pex/bias_c_grad.spice
	$(MADE) $(SW)/lcheck/fingers.txt $(SW)/layout/$(CELL).gds $(SW)/layout/$(CELL).mag $(PATTERN)
	$(MADE) $(SW)/pex/bias_c.spice $(SW)/layout/$(CELL).gds $(SW)/layout/$(CELL).mag $(NETLIST)
	$(MADE) $(SW)/pex/bias_c_grad.spice $(SW)/pex/bias_c.spice $(SW)/lcheck/fingers.txt
	-$(TCLSH) $(S)/runbench.tcl -block $(BLOCK) -cell bias -view c$(RING) -jobs $(JOBS) -netlist $(SW)/pex/bias_c%EXT%.spice \
	  -corners tt -benches grad -bench_netlist "grad $(SW)/pex/bias_c%EXT%_grad.spice" -out $(SW)/sim > /dev/null
	-$(TCLSH) $(S)/check.tcl -spec $(BLOCK)/spec.tcl -run $(SW) -notmet $(TOP)/spec/not-yet-met.txt \
	  -views c$(RING) -corners tt -verdicts $(SW)/verdicts.txt > $(SW)/check.txt
	$(TCLSH) $(S)/fault_verdict.tcl swap spec $(SW)/verdicts.txt bias.grad_pex
	@echo "fault swap: $$(grep '^bias.grad_pex ' $(SW)/verdicts.txt) % at c$(RING)/tt (limit 0.05 %; as drawn, the common centroid gives 0.0007 %)"

fault_ring_gap: $(GDS) $(NETLIST)
	$(call fault_lcheck,ring_gap)
	$(call fault_gdsring,ring_gap)
	$(call fault_lvs_info,ring_gap)

fault_tap: $(GDS)
	$(call fault_lcheck,tap)
	$(call fault_gdsring,tap)

# tests/cases/bias/lcheck/<case>.tcl: a change just inside or just past one of
# the check's limits; its first "# expect:" line says pass or the problem text
lcheck_limits: $(GDS)
	$(need_kit)
	$(TCLSH) $(BLOCK)/lcheck_cases.tcl -cases $(TOP)/tests/cases/bias/lcheck -layout $(LAY) -out $(RUN)/lcases \
	  -cell $(CELL) -rings $(RING) -pattern $(PATTERN) -magic "$(MAGICB)" -scripts $(S) -tclsh $(TCLSH)
