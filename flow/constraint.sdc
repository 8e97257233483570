# ============================================================================
# constraint.sdc : March C- controller at the macro's cycle
# ============================================================================

current_design bist_march

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Macro pins
# ----------------------------------------------------------------------------
# The macro clocks from the same root as the controller. Q is valid 12 ns
# after CLK at the slow corner and is taken as held for 1 ns. No macro bench
# measures the input set-up and hold, so both are estimates: 4 ns of set-up,
# and 0.5 ns of hold because the input registers run from the macro's own
# clock buffer, two gates of about 0.15 ns each at the fast corner.

set macro_inputs [get_ports {mem_ce mem_we mem_a[*] mem_d[*]}]
set macro_output [get_ports {mem_q[*]}]

set_input_delay  -clock clk -max 12.0 $macro_output
set_input_delay  -clock clk -min  1.0 $macro_output
set_output_delay -clock clk -max  4.0 $macro_inputs
set_output_delay -clock clk -min -0.5 $macro_inputs
set_load 0.010 $macro_inputs

# ----------------------------------------------------------------------------
# System pins
# ----------------------------------------------------------------------------
# READY is asynchronous and meets a two-register synchroniser. It is timed as
# a system input anyway, which leaves its first register a full cycle.

set system_inputs  [get_ports {reset start sleep mem_ready}]
set system_outputs [get_ports {busy done pass fail_valid fail_addr[*] fail_bit[*]}]

set_input_delay  -clock clk -max 10.0 $system_inputs
set_input_delay  -clock clk -min  0.5 $system_inputs
set_output_delay -clock clk -max 10.0 $system_outputs
set_output_delay -clock clk -min  0.0 $system_outputs
set_load 0.010 $system_outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
