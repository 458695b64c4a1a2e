# Shared settings for every block Makefile. Included, never run alone.
# PDK may be preset to sky130A in the shell; the kit's .spiceinit builds its OSDI
# paths from $PDK_ROOT/$PDK, so force it here (:=, not ?=).
PDK        := ihp-sg13g2
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
export PDK PDK_ROOT PYTHON_EXE

TOP   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT   := $(PDK_ROOT)/$(PDK)
RUNS  := $(TOP)/runs
TCLSH ?= tclsh
NPROC := $(shell nproc 2>/dev/null || echo 2)
# ngspice runs at once (one thread each); a shared machine passes fewer (make JOBS=3)
JOBS  ?= $(NPROC)

# A missing or incomplete kit is a failure that names itself, never a silent pass
# nor a tool error later on. scripts/kit.tcl holds the list; only its nokit line is shown.
define need_kit
	@kit=$$($(TCLSH) $(TOP)/scripts/kit.tcl) || { echo "$$kit"; exit 2; }
endef

# every corner of spec/corners.tcl (PVT); a block runs them all unless CORNERS is given
ALLCORNERS := $(shell echo 'source $(TOP)/spec/corners.tcl; puts [dict keys $$corners]' | $(TCLSH))
