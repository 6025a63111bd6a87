# one corner a session, because the flow's own metrics mix corners
source [file join [file dirname [info script]] load.tcl]
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# sign-off derate, whatever the constraints gave the flow
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_clean [check_setup -verbose]"
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -digits 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -digits 1 -format full_clock_expanded
puts "electrical_violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
puts "setup_slack_ps [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack_ps [sta::format_time [sta::worst_slack_cmd min] 3]"
