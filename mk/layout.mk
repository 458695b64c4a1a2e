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

# Run-time copy of the kit's Magic tech with the cifout patched. Why: Magic's
# GDS lacks the EXTBlock marker (111/0) around rppd, so the KLayout LVS deck
# loses the resistor. kit_magic.tcl explains the patch. Never in $PDK_ROOT,
# never committed: it lives in runs/ and is rebuilt when the script changes.
$(MAGICRC): $(S)/kit_magic.tcl
	$(need_kit)
	$(TCLSH) $(S)/kit_magic.tcl $(KIT)/libs.tech/magic $(KITMAGIC)

# Layout in a clean folder each time: gencell reuses any cached device cell.
define build_layout
	$(need_kit)
	rm -rf $(LAY) && mkdir -p $(LAY)
	cd $(LAY) && CELL=$(CELL) LAYOUT_SRC=$(LAYSRC) $(MAGICB) $(S)/mag_build.tcl > build.log 2>&1 \
	  || { tail -20 $(LAY)/build.log; exit 1; }
	@test -s $(GDS) || { echo "layout: no $(GDS)"; exit 1; }
	@grep mag_build: $(LAY)/build.log
	@cat $(LAY)/area.txt
	@# the area again, read from the GDS stream itself (second method, xcheck area)
	$(TCLSH) $(S)/gds_bbox.tcl $(GDS) $(CELL) $(LAY)/gds_area.txt
endef

layout: $(MAGICRC) ## Magic builds the cell: runs/CELL/layout/{CELL.mag,CELL.gds,area.txt}
	$(build_layout)

$(GDS): $(LAYSRC) $(S)/mag_build.tcl $(MAGICRC)
	$(build_layout)

# the picture a block's README shows: rendered in runs/, copied beside the README
PNG_PX_PER_UM ?= 12
png: $(GDS) ## picture of the layout (needs ImageMagick's convert): $(BLOCK)/CELL.png
	$(need_kit)
	cd $(LAY) && CELL=$(CELL) PNG_PX_PER_UM=$(PNG_PX_PER_UM) $(MAGICB) $(S)/mag_png.tcl > png.log 2>&1 \
	  || { tail -5 $(LAY)/png.log; exit 1; }
	@grep mag_png: $(LAY)/png.log
	cp $(LAY)/$(CELL).png $(BLOCK)/$(CELL).png

# run_drc.py exits 1 on violations and on its own failures alike: the report decides.
drc: $(GDS) ## KLayout DRC, full kit deck with its antenna rules (density excluded only): runs/CELL/drc/drc.txt, fails on errors
	$(need_kit)
	rm -rf $(RUN)/drc && mkdir -p $(RUN)/drc
	-$(PYTHON_EXE) $(RUN_DRC) --path=$(GDS) --topcell=$(CELL) --run_dir=$(RUN)/drc \
	  --no_density --antenna --density_thr=$(LAYOUT_JOBS) > $(RUN)/drc/run_drc.log 2>&1
	$(TCLSH) $(S)/drc_report.tcl $(RUN)/drc $(RUN)/drc/drc.txt

# run_lvs.py exits 0 on a mismatch: lvs_report.tcl judges the logs and counts devices.
# Netgen on Magic's own extraction is a second opinion (netgen_match), not the sign-off.
lvs: $(GDS) ## KLayout LVS vs CDL from the hand-written netlist (+ netgen): runs/CELL/lvs/lvs.txt
	$(need_kit)
	rm -rf $(RUN)/lvs && mkdir -p $(RUN)/lvs/netgen
	$(TCLSH) $(S)/spice2cdl.tcl $(NETLIST) $(RUN)/lvs/$(CELL).cdl
	$(PYTHON_EXE) $(RUN_LVS) --layout=$(GDS) --netlist=$(RUN)/lvs/$(CELL).cdl --topcell=$(CELL) \
	  --run_mode=deep --run_dir=$(RUN)/lvs > $(RUN)/lvs/run_lvs.log 2>&1 || true
	cp $(LAY)/*.mag $(RUN)/lvs/netgen/
	cd $(RUN)/lvs/netgen && CELL=$(CELL) PEX=lvs $(MAGICB) $(S)/mag_pex.tcl > extract.log 2>&1
	cd $(RUN)/lvs/netgen && netgen -batch lvs "$(CELL)_lvs.spice $(CELL)" "$(NETLIST) $(CELL)" \
	  $(NETGEN_SETUP) netgen.out > netgen.log 2>&1 || true
	$(TCLSH) $(S)/lvs_report.tcl $(RUN)/lvs $(CELL) $(RUN)/lvs/$(CELL).cdl $(RUN)/lvs/lvs.txt \
	  $(RUN)/lvs/netgen/netgen.out

# Extraction on copies of the .mag files; each view must keep the netlist's pin order.
# A block may ask for the C view with each device's fingers merged into one
# instance (PEX_C_MERGE = 1), to simulate faster where no bench needs them apart.
PEX_C_MERGE ?= 0
pex: $(GDS) ## Magic extraction: runs/CELL/pex/CELL_c.spice (C) and CELL_rc.spice (R+C, flat)
	$(need_kit)
	rm -rf $(RUN)/pex && mkdir -p $(RUN)/pex/c $(RUN)/pex/rc
	for v in c rc; do \
	  cp $(LAY)/*.mag $(RUN)/pex/$$v/ && \
	  ( cd $(RUN)/pex/$$v && CELL=$(CELL) PEX=$$v MERGE=$(PEX_C_MERGE) $(MAGICB) $(S)/mag_pex.tcl > extract.log 2>&1 ) && \
	  cp $(RUN)/pex/$$v/$(CELL)_$$v.spice $(RUN)/pex/ || exit 1; \
	done
	$(TCLSH) $(S)/pex_pins.tcl $(CELL) $(NETLIST) c=$(RUN)/pex/$(CELL)_c.spice rc=$(RUN)/pex/$(CELL)_rc.spice

# Planted faults: a scripted change to a copy of the layout in its own run
# folder (tests/cases/faults/$(CELL)/<name>.tcl); the target passes only when the
# named check catches it. Each block's Makefile names its faults with these
# macros: $(call fault_drc,NAME), $(call fault_lvs,NAME), $(call fault_width,NAME),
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
endef

# KLayout DRC must name the rule in expect.txt
define fault_drc
	$(call fault_layout,$(1))
	mkdir -p $(FDIR)/drc
	-$(PYTHON_EXE) $(RUN_DRC) --path=$(FDIR)/layout/$(CELL).gds --topcell=$(CELL) \
	  --run_dir=$(FDIR)/drc --no_density --antenna --density_thr=$(LAYOUT_JOBS) > $(FDIR)/drc/run_drc.log 2>&1
	-$(TCLSH) $(S)/drc_report.tcl $(FDIR)/drc $(FDIR)/drc/drc.txt > /dev/null
	$(TCLSH) $(S)/fault_verdict.tcl $(1) drc $(FDIR)/drc/drc.txt $(FDIR)/layout/expect.txt
endef

# KLayout LVS must report a mismatch with device counts still equal and non-zero;
# expect.txt "parameter" asks for a device parameter (W, L) mismatch too
define fault_lvs
	$(call fault_layout,$(1))
	mkdir -p $(FDIR)/lvs
	$(TCLSH) $(S)/spice2cdl.tcl $(NETLIST) $(FDIR)/lvs/$(CELL).cdl > /dev/null
	$(PYTHON_EXE) $(RUN_LVS) --layout=$(FDIR)/layout/$(CELL).gds --netlist=$(FDIR)/lvs/$(CELL).cdl \
	  --topcell=$(CELL) --run_mode=deep --run_dir=$(FDIR)/lvs > $(FDIR)/lvs/run_lvs.log 2>&1 || true
	-$(TCLSH) $(S)/lvs_report.tcl $(FDIR)/lvs $(CELL) $(FDIR)/lvs/$(CELL).cdl $(FDIR)/lvs/lvs.txt > /dev/null
	$(TCLSH) $(S)/fault_verdict.tcl $(1) lvs $(FDIR)/lvs/lvs.txt $(FDIR)/layout/expect.txt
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
	-$(TCLSH) $(S)/runbench.tcl -block $(BLOCK) -cell $(CELL) -view c -jobs $(JOBS) \
	  -netlist $(PDIR)/pex/$(CELL)_c.spice -corners "$(4)" -benches "$(3)" -out $(PDIR)/sim > /dev/null
	-$(TCLSH) $(S)/check.tcl -spec $(BLOCK)/spec.tcl -run $(PDIR) -notmet $(TOP)/spec/not-yet-met.txt \
	  -views c -corners "$(4)" -verdicts $(PDIR)/verdicts.txt > $(PDIR)/check.txt
	$(TCLSH) $(S)/fault_verdict.tcl $(1) spec $(PDIR)/verdicts.txt $(CELL).$(2)
endef
