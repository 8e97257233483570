# ============================================================================
# config.mk : OpenROAD flow settings of the March C- controller
# ============================================================================

export DESIGN_NAME        = bist_march
export DESIGN_NICKNAME    = bist_march
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(BIST_ROOT)/rtl/bist_march.sv
export SDC_FILE           = $(BIST_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The kit has no Liberty at the macro's 1.1 to 1.3 V. The slow corner takes
# the lowest supply it has, and the fast corner the nearest supply above 1.3 V.

SC_LIB                    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES     = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v56.lib

# Synthesis maps against the slow corner, where the deep stacks that the
# typical Liberty favours (or4_1 at 5.6 ns) are the slowest cells.
override export LIB_FILES = $(SLOW_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan, placement and repair
# ----------------------------------------------------------------------------

export DIE_AREA           = 0 0 110 110
export CORE_AREA          = 10 10 100 100
export PLACE_DENSITY      = 0.55
export HOLD_SLACK_MARGIN  = 0.25
export SETUP_SLACK_MARGIN = 0.5
export TNS_END_PERCENT    = 100

# The port buffers default to a delay cell, which takes 4.5 ns at the slow
# corner.
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_2

# The kit's full-adder cells are slow at the slow corner, so the counters are
# left to ABC.
export ADDER_MAP_FILE     :=
