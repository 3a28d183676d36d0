# Ilotra trim register sign-off timing

# Load both corners and the routed block
define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(ILOTRA_ROOT)/flow/constraint.sdc
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst slack of each check at each corner, derated by the SDC
foreach corner {slow fast} {
  puts "setup_slack_${corner} = [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "hold_slack_${corner} = [format %.4f [sta::worst_slack -min -corner $corner]]"
}
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded

# Count antenna violations on the routed nets
puts "antenna_violations = [check_antennas]"
