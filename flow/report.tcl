# Timing and electrical checks of the routed cal_sar

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(FLOW_RESULTS)

# Load both corners
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Extract with the flow's rules, 11% above nominal at slow and below at fast
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
foreach {corner factor} {slow 1.11 fast 0.89} {
  adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
  write_spef $results/cal_sar_$corner.spef
  read_spef -corner $corner $results/cal_sar_$corner.spef
}

# Report the worst paths
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_parasitic_annotation

# Print the figures
foreach corner {slow fast} {
  puts [format "setup_slack_%s_ns = %.4f" $corner [worst_slack -max -corner $corner]]
  puts [format "hold_slack_%s_ns = %.4f" $corner [worst_slack -min -corner $corner]]
}
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
