# ============================================================================
# report.tcl : slack and antenna check of the routed controller
# ============================================================================

set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {
  slow sky130_fd_sc_hd__ss_n40C_1v28.lib
  fast sky130_fd_sc_hd__ff_n40C_1v56.lib
}

define_corners {*}[dict keys $corners]
dict for {corner lib} $corners {
  read_liberty -corner $corner $lib_dir/$lib
}
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(BIST_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Worst slack at each corner
# ----------------------------------------------------------------------------

foreach corner [dict keys $corners] {
  puts "setup_slack_${corner}_ns = [format %.3f [worst_slack -max -corner $corner]]"
  puts "hold_slack_${corner}_ns = [format %.3f [worst_slack -min -corner $corner]]"
}
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ----------------------------------------------------------------------------
# Antennas
# ----------------------------------------------------------------------------

puts "antenna_violations = [check_antennas]"
