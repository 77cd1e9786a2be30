# Final layout timed at one corner

read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Extract and read back the parasitics
# Read the SPEF back before timing, because timing straight after extraction saw about 20 % less net capacitance.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# Derate cells and nets
set derate [expr {$::env(TIMING_DERATE_PCT) / 100.0}]
set_timing_derate -early -cell_delay [expr {1.0 - $derate}]
set_timing_derate -early -net_delay [expr {1.0 - $derate}]
set_timing_derate -late -cell_delay [expr {1.0 + $derate}]
set_timing_derate -late -net_delay [expr {1.0 + $derate}]

# Constraints must cover every port and flop
check_setup -verbose

# Worst paths and slack
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts "derate_pct = [format %.2f [expr {100.0 * $derate}]]"
