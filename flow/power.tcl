source [file join [file dirname [info script]] load.tcl]

# in lock both clocks run at the 400 MHz reference, and the half-rate clock at half of 3.2 GHz
create_clock -name ref_clk -period 2500 [get_ports ref_clk]
create_clock -name div -period 2500 [get_ports div]
create_clock -name half -period 625 [get_ports half]
set_propagated_clock [all_clocks]
set_load 1.0 [all_outputs]
read_spef $results/6_final.spef

# transitions per reference cycle: early and late are random decisions in lock, and the other inputs are static
set_power_activity -input_ports [delete_from_list [all_inputs] [get_ports {ref_clk div half early late}]] -activity 0.0
set_power_activity -input_ports [get_ports {early late}] -activity $::env(FLOW_EARLY_ACTIVITY) -duty 0.5

report_power -digits 6
