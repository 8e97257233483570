# ============================================================================
# layout.mk : drawn bitcell and array from the Magic script
# ============================================================================

MAGIC_RC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR  := build/layout
LAYOUT_GDS  := $(LAYOUT_DIR)/bitcell.gds $(LAYOUT_DIR)/array.gds

.PHONY: layout

layout: $(LAYOUT_GDS)

# signoff/array.toml reads the GDS
signoff: layout

$(LAYOUT_GDS) &: layout/core.tcl
	@mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/core.tcl > core.log 2>&1 \
	  || { tail -20 core.log; exit 1; }
	@grep -q "problems occurred" $(LAYOUT_DIR)/core.log && { grep "problems" $(LAYOUT_DIR)/core.log; exit 1; } || true
	@grep "um2" $(LAYOUT_DIR)/core.log
