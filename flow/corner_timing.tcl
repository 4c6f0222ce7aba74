# Routed timing at one corner

# Load the routed design with one corner's Liberty alone
# With both corners in one session, a divided clock takes the slow corner's
# latency up to its divider at the fast corner too, so each corner runs in a
# session of its own.
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB_FILE)
read_sdc $::env(DAHRIN_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Write the report
set report $::env(CORNER_REPORT)
set channel [open $report w]
puts $channel "corner $::env(CORNER_NAME)"
puts $channel "liberty $::env(CORNER_LIB_FILE)"
close $channel
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_tns -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded >> $report
