# Worst slacks of the routed sequencer at one corner (MANRAIL_CORNER), on the flow's parasitics

set corner $::env(MANRAIL_CORNER)
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env([string toupper $corner]_LIB_FILES)
read_sdc $::env(MANRAIL_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

puts "setup_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd min]]"
