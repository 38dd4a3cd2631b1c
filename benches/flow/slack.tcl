# Worst slack of the routed block at one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# The report's derate replaces whatever the SDC carried.
set derate [expr {$::env(FLOW_DERATE_PERCENT) / 100.0}]
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# Constraints
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Worst paths
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

puts "endpoints [llength [sta::endpoints]]"
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
