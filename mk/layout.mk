# ============================================================================
# layout.mk : drawn bitcell and array from the Magic script
# ============================================================================

MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR   := build/layout
LAYOUT_VIEWS := $(foreach cell,bitcell array,$(LAYOUT_DIR)/$(cell).gds $(LAYOUT_DIR)/$(cell).lef)
KLAYOUT_PY   ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-picture

layout: $(LAYOUT_VIEWS)

# signoff/array.toml reads the GDS and the LEF
signoff: layout

# Magic reports hierarchy problems in its GDS output only as a count in the
# log, so the count fails the build.
$(LAYOUT_VIEWS) &: layout/core.tcl
	@mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/core.tcl > core.log 2>&1 \
	  || { tail -20 core.log; exit 1; }
	@grep -q "problems occurred" $(LAYOUT_DIR)/core.log && { grep "problems" $(LAYOUT_DIR)/core.log; exit 1; } || true
	@grep "um2" $(LAYOUT_DIR)/core.log

# README picture of the replica corner
layout-picture: layout
	$(KLAYOUT_PY) layout/plot_core.py doc/layout_core.png
