# Physical half of sign-off for one cell, generic over CELL: layout (Magic Tcl),
# DRC and LVS (the kit's KLayout decks), extraction (Magic), planted layout faults.
# Included by a block Makefile after env.mk, with CELL, BLOCK and RUN set.
# Inputs: $(BLOCK)/layout/$(CELL).tcl (layout script), $(BLOCK)/netlist/$(CELL).spice
# (hand-written netlist), tests/cases/faults/$(CELL)/*.tcl (the planted layout
# faults: each finds its place by the cell's own labels and instance names).
.PHONY: layout png drc lvs pex

LAY      := $(RUN)/layout
GDS      := $(LAY)/$(CELL).gds
NETLIST  := $(BLOCK)/netlist/$(CELL).spice
LAYSRC   := $(BLOCK)/layout/$(CELL).tcl
KITMAGIC := $(RUNS)/kit/magic
MAGICRC  := $(KITMAGIC)/ihp-sg13g2.magicrc
MAGIC    ?= magic
MAGICB    = $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC)
RUN_DRC  := $(KIT)/libs.tech/klayout/tech/drc/run_drc.py
RUN_LVS  := $(KIT)/libs.tech/klayout/tech/lvs/run_lvs.py
NETGEN_SETUP := $(KIT)/libs.tech/netgen/ihp-sg13g2_setup.tcl
# threads for KLayout DRC (run_drc.py's only thread switch is named density_thr)
LAYOUT_JOBS ?= 2
FAULTS   := $(TOP)/tests/cases/faults/$(CELL)
S        := $(TOP)/scripts
# Every generated file a check reads, or that a result is made from, gets a
# record beside it (FILE.made: its inputs and their CRCs; scripts/made.tcl).
# The checks follow the records down to the committed sources, so a report or
# an extraction made for another netlist or layout is stale (results.tcl).
MADE     := $(TCLSH) $(S)/made.tcl
# what the layout is drawn from: the netlist (a layout script may read its
# sizes) and the block's layout scripts. Every step names what it reads as
# its prerequisites, the netlist too: a block may make its netlist in runs/
# (bias renames its one netlist per layout), and a step must run from no run
# folder, as the sign-off does on a clean clone
LAYIN     = $(NETLIST) $(wildcard $(BLOCK)/layout/*.tcl)
# what a step on the layout reads: the GDS and the top cell's .mag it was written with
LAYOUT    = $(GDS) $(LAY)/$(CELL).mag

# Run-time copy of the kit's Magic tech with the cifout patched. Why: Magic's
# GDS lacks the EXTBlock marker (111/0) around rppd, so the KLayout LVS deck
# loses the resistor. kit_magic.tcl explains the patch. Never in $PDK_ROOT,
# never committed: it lives in runs/ and is rebuilt when the script changes.
$(MAGICRC): $(S)/kit_magic.tcl
	$(need_kit)
	$(TCLSH) $(S)/kit_magic.tcl $(KIT)/libs.tech/magic $(KITMAGIC)

# The guard rings of every device group (scripts/ring_check.tcl: closed, taps
# along every side, on the rail), read from the drawn geometry of the cell as
# built; the layout step fails on a problem. A block sets RING_CHECK = 1 and, in
# RING_GROUP, how its instance names say their group (default: each device
# its own). bias checks its bank's rings in its own layout check instead.
RING_CHECK ?= 0
RING_GROUP ?=
define ring_check
	rm -rf $(LAY)/rings && mkdir -p $(LAY)/rings && cp $(LAY)/*.mag $(LAY)/rings/
	cd $(LAY)/rings && CELL=$(CELL) GROUP='$(RING_GROUP)' $(MAGICB) $(S)/ring_check.tcl > ringcheck.log 2>&1; rc=$$?; \
	  grep '^ringcheck: \(problem\|lcheck_problems\)' ringcheck.log; \
	  test $$rc -le 1 -a -s ringcheck.txt || { tail -5 ringcheck.log; exit 2; }; exit $$rc
endef

# Layout in a clean folder each time: gencell reuses any cached device cell.
define build_layout
	$(need_kit)
	rm -rf $(LAY) && mkdir -p $(LAY)
	cd $(LAY) && CELL=$(CELL) LAYOUT_SRC=$(LAYSRC) $(MAGICB) $(S)/mag_build.tcl > build.log 2>&1 \
	  || { tail -20 $(LAY)/build.log; exit 1; }
	@test -s $(GDS) || { echo "layout: no $(GDS)"; exit 1; }
	@grep mag_build: $(LAY)/build.log
	@cat $(LAY)/area.txt
	@for f in $(GDS) $(LAY)/$(CELL).mag $(LAY)/area.txt; do $(MADE) $$f $(LAYIN) || exit 1; done
	@# the area again, read from the GDS stream itself (second method, xcheck area)
	$(TCLSH) $(S)/gds_bbox.tcl $(GDS) $(CELL) $(LAY)/gds_area.txt
	@$(MADE) $(LAY)/gds_area.txt $(GDS)
	$(if $(filter 1,$(RING_CHECK)),$(ring_check))
endef

layout: $(MAGICRC) $(LAYIN) ## Magic builds the cell: runs/CELL/layout/{CELL.mag,CELL.gds,area.txt}
	$(build_layout)

$(GDS): $(LAYSRC) $(NETLIST) $(S)/mag_build.tcl $(MAGICRC)
	$(build_layout)

# the picture a block's README shows: rendered in runs/, copied beside the README
PNG_PX_PER_UM ?= 12
png: $(GDS) ## picture of the layout (needs ImageMagick's convert): $(BLOCK)/CELL.png
	$(need_kit)
	cd $(LAY) && CELL=$(CELL) PNG_PX_PER_UM=$(PNG_PX_PER_UM) $(MAGICB) $(S)/mag_png.tcl > png.log 2>&1 \
	  || { tail -5 $(LAY)/png.log; exit 1; }
	@grep mag_png: $(LAY)/png.log
	cp $(LAY)/$(CELL).png $(BLOCK)/$(CELL).png

# The kit's full deck's rule list (its categories on a reference layout, run by
# scripts/drc_rules.tcl with its own options): every sign-off and fault DRC
# report must declare each of them, so a run that skipped part of the deck
# (--no_feol, --table, --disable_extra_rules ...) fails as "not the kit's full deck"
DRC_RULES := $(RUNS)/kit/drc_rules.txt
# drc_report.tcl reads the list from the environment: the one under RUNS,
# wherever the run folders are (a test may give its own RUNS)
export DRC_RULES
DRC_DECK  := $(KIT)/libs.tech/klayout/tech/drc/ihp-sg13g2.drc
$(DRC_RULES): $(S)/drc_rules.tcl
	$(need_kit)
	$(TCLSH) $(S)/drc_rules.tcl $(RUN_DRC) $(RUNS)/kit/drc_ref
	@$(MADE) $@ $(RUN_DRC) $(DRC_DECK)

# run_drc.py exits 1 on violations and on its own failures alike: the report decides.
# The kit's Magic deck is the second engine, on the .mag files the GDS was
# written from (style drc(full)); the rules where it is stricter than the
# written rule are counted apart, each with its reason (spec/drc_magic.tcl).
# Both must report 0; xcheck.tcl holds the two counts equal.
MAGDRC_STYLE ?= drc(full)
drc: $(GDS) $(DRC_RULES) ## KLayout DRC, full kit deck with its antenna rules (density excluded only), and Magic's DRC (second engine): runs/CELL/drc/{drc,magdrc}.txt, fails on errors and on a deck run short
	$(need_kit)
	rm -rf $(RUN)/drc && mkdir -p $(RUN)/drc/magic
	@# the reports' records first: a report with violations is a result too
	@$(MADE) $(RUN)/drc/magdrc.txt $(LAYOUT) $(TOP)/spec/drc_magic.tcl && $(MADE) $(RUN)/drc/drc.txt $(LAYOUT) $(DRC_RULES)
	cp $(LAY)/*.mag $(RUN)/drc/magic/
	cd $(RUN)/drc/magic && CELL=$(CELL) STYLE='$(MAGDRC_STYLE)' STRICTER=$(TOP)/spec/drc_magic.tcl \
	  $(MAGICB) $(S)/mag_drc.tcl > magdrc.log 2>&1; test $$? -le 1 || { tail -5 magdrc.log; exit 2; }
	cp $(RUN)/drc/magic/magdrc.txt $(RUN)/drc/magdrc.txt && cat $(RUN)/drc/magdrc.txt
	-$(PYTHON_EXE) $(RUN_DRC) --path=$(GDS) --topcell=$(CELL) --run_dir=$(RUN)/drc \
	  --no_density --antenna --density_thr=$(LAYOUT_JOBS) > $(RUN)/drc/run_drc.log 2>&1
	$(TCLSH) $(S)/drc_report.tcl $(RUN)/drc $(RUN)/drc/drc.txt
	@grep -q '^drc_errors 0$$' $(RUN)/drc/magdrc.txt || { echo "drc: Magic's deck reports errors (runs/$(CELL)/drc/magdrc.txt)"; exit 1; }
	@grep -q '^engine magic .* style drc(full) ' $(RUN)/drc/magdrc.txt \
	  || { echo "drc: Magic's DRC ran another style than drc(full): not the kit's full deck"; exit 2; }

# Both LVS engines on one layout and netlist, as the sign-off runs them: the
# kit's KLayout deck on the GDS against CDL from the netlist, and Netgen on
# Magic's extraction of the .mag files (whose .subckt line carries the layout's
# port order, which lvs_report.tcl holds to the netlist's).
# $(1) the GDS, $(2) the folder of its .mag files, $(3) the netlist, $(4) the run folder
define lvs_run
	rm -rf $(4) && mkdir -p $(4)/netgen
	$(TCLSH) $(S)/spice2cdl.tcl $(3) $(4)/$(CELL).cdl
	$(PYTHON_EXE) $(RUN_LVS) --layout=$(1) --netlist=$(4)/$(CELL).cdl --topcell=$(CELL) \
	  --run_mode=deep --run_dir=$(4) > $(4)/run_lvs.log 2>&1 || true
	cp $(2)/*.mag $(4)/netgen/
	cd $(4)/netgen && CELL=$(CELL) PEX=lvs $(MAGICB) $(S)/mag_pex.tcl > extract.log 2>&1
	cd $(4)/netgen && netgen -batch lvs "$(CELL)_lvs.spice $(CELL)" "$(3) $(CELL)" \
	  $(NETGEN_SETUP) netgen.out > netgen.log 2>&1 || true
endef

# run_lvs.py exits 0 on a mismatch: lvs_report.tcl judges the logs and counts devices.
# Netgen on Magic's own extraction is the second engine: both must match
# (netgen_match; the step fails on either, xcheck.tcl holds the two equal),
# and the layout's port order must be the netlist's (lvs_ports).
lvs: $(GDS) $(NETLIST) ## KLayout LVS and Netgen (second engine) vs the hand-written netlist; both must match, and the ports in the layout's order: runs/CELL/lvs/lvs.txt
	$(need_kit)
	$(call lvs_run,$(GDS),$(LAY),$(NETLIST),$(RUN)/lvs)
	$(TCLSH) $(S)/lvs_report.tcl $(RUN)/lvs $(CELL) $(RUN)/lvs/$(CELL).cdl $(RUN)/lvs/lvs.txt \
	  $(RUN)/lvs/netgen/netgen.out; rc=$$?; \
	  test $$rc -eq 2 || $(MADE) $(RUN)/lvs/lvs.txt $(LAYOUT) $(NETLIST) || rc=2; exit $$rc

# Extraction on copies of the .mag files; each view must keep the netlist's pin order.
# A block may ask for the C view with each device's fingers merged into one
# instance (PEX_C_MERGE = 1), to simulate faster where no bench needs them apart.
# PEX_WIRE: the kit's interconnect corners (hrhc lrhc hrlc lrlc: high/low wire
# R, high/low wire C; mag_pex.tcl) extracted beside the nominal views, as
# CELL_c_<corner>.spice and CELL_rc_<corner>.spice; none unless a block names them.
PEX_C_MERGE ?= 0
# every interconnect corner spec/corners.tcl pairs with a PVT corner
PEX_WIRE ?= $(filter-out nom,$(shell echo 'source $(TOP)/spec/corners.tcl; puts [lsort -unique [lmap {k v} $$corners {dict get $$v ext}]]' | $(TCLSH)))
PEX_VIEWS = c rc $(foreach w,$(PEX_WIRE),c_$(w) rc_$(w))
pex: $(GDS) $(NETLIST) ## Magic extraction: runs/CELL/pex/CELL_c.spice (C) and CELL_rc.spice (R+C, flat); PEX_WIRE corners beside them
	$(need_kit)
	rm -rf $(RUN)/pex && mkdir -p $(RUN)/pex
	for n in $(PEX_VIEWS); do \
	  v=$${n%%_*}; w=$${n#$$v}; w=$${w#_}; \
	  mkdir -p $(RUN)/pex/$$n && cp $(LAY)/*.mag $(RUN)/pex/$$n/ && \
	  ( cd $(RUN)/pex/$$n && CELL=$(CELL) PEX=$$v MERGE=$(PEX_C_MERGE) PEX_CORNER=$$w \
	    $(MAGICB) $(S)/mag_pex.tcl > extract.log 2>&1 ) && \
	  cp $(RUN)/pex/$$n/$(CELL)_$$v.spice $(RUN)/pex/$(CELL)_$$n.spice \
	  || { grep -h mag_pex: $(RUN)/pex/$$n/extract.log; exit 1; }; \
	done
	$(TCLSH) $(S)/pex_pins.tcl $(CELL) $(NETLIST) $(foreach n,$(PEX_VIEWS),$(n)=$(RUN)/pex/$(CELL)_$(n).spice)
	@# each view must be an extraction: wiring capacitance on every pin's net,
	@# devices with their drawn diffusion, wire resistors in R+C (a copy of
	@# the schematic is not one; the benches could not tell)
	$(TCLSH) $(S)/pex_check.tcl $(CELL) $(foreach n,$(PEX_VIEWS),$(n)=$(RUN)/pex/$(CELL)_$(n).spice)
	@# merged C views: the devices under their schematic names (a second method
	@# that reads a device by name runs there too: obuf's Pelgrom sum)
	$(if $(filter 1,$(PEX_C_MERGE)),for n in $(filter c%,$(PEX_VIEWS)); do \
	  $(TCLSH) $(S)/pex_names.tcl $(CELL) $(NETLIST) $(RUN)/pex/$(CELL)_$$n.spice || exit 1; done)
	@for n in $(PEX_VIEWS); do $(MADE) $(RUN)/pex/$(CELL)_$$n.spice $(LAYOUT) $(NETLIST) || exit 1; done

# Planted faults: a scripted change to a copy of the layout in its own run
# folder (tests/cases/faults/$(CELL)/<name>.tcl); the target passes only when the
# named check catches it. Each block's Makefile names its faults with these
# macros: $(call fault_drc,NAME), $(call fault_lvs,NAME), $(call fault_width,NAME), $(call fault_rings,NAME),
# $(call fault_pex,NAME,ROW,BENCHES,CORNER).
FDIR = $(RUN)/faults/$(1)

# the changed layout: DIR/layout/CELL.gds, expect.txt (DIR: the 3rd argument, else
# faults/NAME); with a 2nd argument "save", also the changed .mag files (for extraction)
define fault_layout
	$(need_kit)
	rm -rf $(or $(3),$(FDIR)) && mkdir -p $(or $(3),$(FDIR))/layout
	cp $(LAY)/*.mag $(or $(3),$(FDIR))/layout/
	cd $(or $(3),$(FDIR))/layout && CELL=$(CELL) FAULT_SRC=$(FAULTS)/$(1).tcl FAULT_SAVE=$(2) \
	  $(MAGICB) $(S)/mag_fault.tcl > fault.log 2>&1 || { tail -5 fault.log; exit 1; }
	for f in $(CELL).gds $(if $(2),$(CELL).mag); do \
	  $(MADE) $(or $(3),$(FDIR))/layout/$$f $(LAYOUT) $(FAULTS)/$(1).tcl || exit 1; done
endef

# Both DRC engines must name the rule in expect.txt: KLayout on the changed GDS,
# Magic on the changed .mag files
define fault_drc
	$(call fault_layout,$(1),save)
	mkdir -p $(FDIR)/drc/magic
	cp $(FDIR)/layout/*.mag $(FDIR)/drc/magic/
	-cd $(FDIR)/drc/magic && CELL=$(CELL) STYLE='$(MAGDRC_STYLE)' STRICTER=$(TOP)/spec/drc_magic.tcl \
	  $(MAGICB) $(S)/mag_drc.tcl > magdrc.log 2>&1
	-$(PYTHON_EXE) $(RUN_DRC) --path=$(FDIR)/layout/$(CELL).gds --topcell=$(CELL) \
	  --run_dir=$(FDIR)/drc --no_density --antenna --density_thr=$(LAYOUT_JOBS) > $(FDIR)/drc/run_drc.log 2>&1
	-$(TCLSH) $(S)/drc_report.tcl $(FDIR)/drc $(FDIR)/drc/drc.txt > /dev/null
	$(TCLSH) $(S)/fault_verdict.tcl $(1) drc $(FDIR)/drc/drc.txt $(FDIR)/layout/expect.txt
	$(TCLSH) $(S)/fault_verdict.tcl $(1) drc $(FDIR)/drc/magic/magdrc.txt $(FDIR)/layout/expect.txt
endef

# Both LVS engines must report a mismatch: KLayout with device counts still equal
# and non-zero (expect.txt "parameter" asks for a device parameter (W, L)
# mismatch too), and Netgen on Magic's extraction of the same changed layout
define fault_lvs
	$(call fault_layout,$(1),save)
	$(call lvs_run,$(FDIR)/layout/$(CELL).gds,$(FDIR)/layout,$(NETLIST),$(FDIR)/lvs)
	-$(TCLSH) $(S)/lvs_report.tcl $(FDIR)/lvs $(CELL) $(FDIR)/lvs/$(CELL).cdl $(FDIR)/lvs/lvs.txt \
	  $(FDIR)/lvs/netgen/netgen.out > /dev/null
	$(TCLSH) $(S)/fault_verdict.tcl $(1) lvs $(FDIR)/lvs/lvs.txt $(FDIR)/layout/expect.txt
endef

# The LVS step's own damages, on a copy of the netlist with the layout as drawn
# (scripts/lvs_damage.tcl writes the copy and the verdict to look for): both
# engines and the port order, as the step runs them, must fail it.
# $(1) the fault's name, $(2) the damage (lvs_damage.tcl's arguments)
define fault_lvs_netlist
	$(need_kit)
	rm -rf $(FDIR) && mkdir -p $(FDIR)
	$(TCLSH) $(S)/lvs_damage.tcl $(NETLIST) $(CELL) $(FDIR)/$(CELL).spice $(FDIR)/expect.txt $(2)
	$(call lvs_run,$(GDS),$(LAY),$(FDIR)/$(CELL).spice,$(FDIR)/lvs)
	-$(TCLSH) $(S)/lvs_report.tcl $(FDIR)/lvs $(CELL) $(FDIR)/lvs/$(CELL).cdl $(FDIR)/lvs/lvs.txt \
	  $(FDIR)/lvs/netgen/netgen.out > /dev/null
	$(TCLSH) $(S)/fault_verdict.tcl $(1) lvs $(FDIR)/lvs/lvs.txt $(FDIR)/expect.txt
endef

# CI damages every laid-out cell's netlist two more ways, and LVS must fail
# each: two ports swapped in the .subckt line (LVS_PORTS: their positions, the
# first two after the rails unless the block says), and one device's W and
# one's L just past the Netgen setup's 1 % tolerance (x1.012; LVS_DEVICE: the
# netlist's first MOS unless the block names one). The KLayout deck compares W
# and L exactly (a block's fault_lvs_limits shows both engines' limits).
LVS_PORTS  ?= 3 4
LVS_DEVICE ?= first
.PHONY: fault_lvs_ports fault_lvs_w_past fault_lvs_l_past
fault_lvs_ports: $(GDS) $(NETLIST) ## planted fault: two ports swapped in the .subckt line (a copy of the netlist; the layout as drawn); LVS must fail on the port order
	$(call fault_lvs_netlist,lvs_ports,-ports $(LVS_PORTS))
fault_lvs_w_past: $(GDS) $(NETLIST) ## planted fault: one device's W x1.012 in a copy of the netlist, just past the Netgen setup's 1 %; both LVS engines must flag the parameter
	$(call fault_lvs_netlist,lvs_w_past,-scale $(LVS_DEVICE) w 1.012 parameter)
fault_lvs_l_past: $(GDS) $(NETLIST) ## planted fault: one device's L x1.012 in a copy of the netlist, just past the Netgen setup's 1 %; both LVS engines must flag the parameter
	$(call fault_lvs_netlist,lvs_l_past,-scale $(LVS_DEVICE) l 1.012 parameter)

# the ring check (scripts/ring_check.tcl) on the changed layout must report a
# problem holding expect.txt's text
define fault_rings
	$(call fault_layout,$(1),save)
	mkdir -p $(FDIR)/rings && cp $(FDIR)/layout/*.mag $(FDIR)/rings/
	-cd $(FDIR)/rings && CELL=$(CELL) GROUP='$(RING_GROUP)' $(MAGICB) $(S)/ring_check.tcl > ringcheck.log 2>&1
	$(TCLSH) $(S)/fault_verdict.tcl $(1) lcheck $(FDIR)/rings/ringcheck.txt $(FDIR)/layout/expect.txt
endef

# the metal-width check (scripts/metal_width.tcl) must fail and name expect.txt's text
define fault_width
	$(call fault_layout,$(1))
	mkdir -p $(FDIR)/width
	-$(TCLSH) $(S)/metal_width.tcl $(FDIR)/layout/$(CELL).gds $(CELL) $(FDIR)/width/width.txt \
	  $(WIDTH_OPTS) > $(FDIR)/width/width.log 2>&1
	$(TCLSH) $(S)/fault_verdict.tcl $(1) width $(FDIR)/width/width.txt $(FDIR)/layout/expect.txt
endef

# the changed layout extracted (C), BENCHES run on it at CORNER, and the spec
# check must miss ROW on that view (the post-layout rows are held at view c);
# in faults/NAME_pex, so that the LVS run of the same fault keeps its folder
PDIR = $(RUN)/faults/$(1)_pex
define fault_pex
	$(call fault_layout,$(1),save,$(PDIR))
	mkdir -p $(PDIR)/pex
	cp $(PDIR)/layout/*.mag $(PDIR)/pex/
	cd $(PDIR)/pex && CELL=$(CELL) PEX=c MERGE=$(PEX_C_MERGE) $(MAGICB) $(S)/mag_pex.tcl > extract.log 2>&1
	$(TCLSH) $(S)/pex_check.tcl $(CELL) c=$(PDIR)/pex/$(CELL)_c.spice
	$(MADE) $(PDIR)/pex/$(CELL)_c.spice $(PDIR)/layout/$(CELL).gds $(PDIR)/layout/$(CELL).mag $(NETLIST)
	-$(TCLSH) $(S)/runbench.tcl -block $(BLOCK) -cell $(CELL) -view c -jobs $(JOBS) \
	  -netlist $(PDIR)/pex/$(CELL)_c%EXT%.spice -corners "$(4)" -benches "$(3)" -out $(PDIR)/sim > /dev/null
	-$(TCLSH) $(S)/check.tcl -spec $(BLOCK)/spec.tcl -run $(PDIR) -notmet $(TOP)/spec/not-yet-met.txt \
	  -views c -corners "$(4)" -verdicts $(PDIR)/verdicts.txt > $(PDIR)/check.txt
	$(TCLSH) $(S)/fault_verdict.tcl $(1) spec $(PDIR)/verdicts.txt $(CELL).$(2)
endef
