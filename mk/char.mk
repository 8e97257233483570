# ============================================================================
# char.mk : device characterisation sweeps on the kit's models
# ============================================================================

# CORNER defaults to tt in the main Makefile, so char takes ss unless CORNER is given.
CHAR_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)
CHAR_DIR    := build/char/$(CHAR_CORNER)
CHAR_DECKS  := char/read_stack.sp char/pfet_header.sp
CHAR_LIB    := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

# corner conditions: temperature and VDD
CHAR_TEMP_tt := 27
CHAR_TEMP_ss := 0
CHAR_TEMP_ff := 70
CHAR_TEMP_sf := 70
CHAR_TEMP_fs := 0
CHAR_VDD_tt  := 1.2
CHAR_VDD_ss  := 1.1
CHAR_VDD_ff  := 1.3
CHAR_VDD_sf  := 1.3
CHAR_VDD_fs  := 1.1
CHAR_VRET    := 0.7

.PHONY: char sizing

# ---------------------------------------------------------------------------
# Sweeps and extraction
# ---------------------------------------------------------------------------

char: $(CHAR_DIR)/read_lower.txt $(CHAR_DIR)/header_vdd.txt
	$(PYTHON) -m resumeram.char $(CHAR_DIR) | tee $(CHAR_DIR)/char_table.txt

$(CHAR_DIR)/corner.spice: mk/char.mk
	@test -n "$(CHAR_TEMP_$(CHAR_CORNER))" || { echo "unknown corner $(CHAR_CORNER)"; exit 1; }
	@mkdir -p $(CHAR_DIR)
	@printf '%s\n' '* corner $(CHAR_CORNER)' \
	  '.lib $(CHAR_LIB) $(CHAR_CORNER)' \
	  '.temp $(CHAR_TEMP_$(CHAR_CORNER))' \
	  '.param tempc = $(CHAR_TEMP_$(CHAR_CORNER))' \
	  '.param vdd   = $(CHAR_VDD_$(CHAR_CORNER))' \
	  '.param vret  = $(CHAR_VRET)' > $@
	@cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit $(CHAR_DIR)/.spiceinit

$(CHAR_DIR)/read_lower.txt: char/read_stack.sp $(CHAR_DIR)/corner.spice
	cd $(CHAR_DIR) && ngspice -b $(CURDIR)/$< > read_stack.log 2>&1 || { tail -20 read_stack.log; exit 1; }

$(CHAR_DIR)/header_vdd.txt: char/pfet_header.sp $(CHAR_DIR)/corner.spice
	cd $(CHAR_DIR) && ngspice -b $(CURDIR)/$< > pfet_header.log 2>&1 || { tail -20 pfet_header.log; exit 1; }

# ---------------------------------------------------------------------------
# Inversion-coefficient sizing, from the ss, ff and sf sweeps
# ---------------------------------------------------------------------------

sizing:
	$(MAKE) --no-print-directory char CORNER=ss
	$(MAKE) --no-print-directory char CORNER=ff
	$(MAKE) --no-print-directory char CORNER=sf
	$(PYTHON) -m resumeram.sizing build/char

# ----------------------------------------------------------------------------
# block benches at the corner crossings, outside CI
# ----------------------------------------------------------------------------

.PHONY: crossings

crossings: netlists layout
	$(PYTHON) -m resumeram.crossings
