# ============================================================================
# Makefile : netlists, benches and tests of the resumeram macro
# ============================================================================

CELLS   := bitcell rbl_sense write_driver decoder timer header
CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/resumeram.toml
PYTHON  ?= python3
XSCHEM  := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
JOBS    ?= 4
VDD     ?=
AT      := $(if $(VDD),--at vdd=$(VDD))

.DEFAULT_GOAL := netlists
.PHONY: netlists stimulus typ test pytest signoff clean

include $(wildcard mk/*.mk)

# ----------------------------------------------------------------------------
# netlists from the xschem leaf schematics
# ----------------------------------------------------------------------------

netlists: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# bench stimulus
# ----------------------------------------------------------------------------

stimulus:
	$(PYTHON) -m resumeram.stimulus benches/stim

# ----------------------------------------------------------------------------
# whole macro at typical
# ----------------------------------------------------------------------------

typ: netlists layout
	@mkdir -p build
	signoff sim $(CONFIG) checkerboard --corner tt $(AT) | tee build/typ.log
	@$(PYTHON) -m resumeram.summary build/typ.log checkerboard errors

# ----------------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------------

test: netlists pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config -j $(JOBS)"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

clean:
	rm -rf build
