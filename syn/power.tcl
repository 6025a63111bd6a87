set top $::env(LOGIC_TOP)
foreach lib [split $::env(LOGIC_LIBS)] { read_liberty $lib }
read_verilog $::env(LOGIC_OUT)/$top.v
link_design $top

# library units are ps and fF
create_clock -name ref_clk -period 2500 [get_ports ref_clk]
set_clock_transition 20 [get_clocks ref_clk]

# early is retimed on the falling edge of ref, so half a period is left to the rising edge
set_input_delay 1250 -clock ref_clk [get_ports early]
set_input_delay 0 -clock ref_clk [delete_from_list [all_inputs] [get_ports {ref_clk early}]]
set_input_transition 20 [delete_from_list [all_inputs] [get_ports ref_clk]]
set_load $::env(LOGIC_OUTPUT_LOAD_FF) [all_outputs]
set_output_delay 0 -clock ref_clk [all_outputs]

# activity in transitions per ref cycle
set_power_activity -input_ports [delete_from_list [all_inputs] [get_ports {ref_clk early}]] -activity 0.0
set_power_activity -input_ports [get_ports early] -activity $::env(LOGIC_EARLY_ACTIVITY) -duty 0.5

report_checks -path_delay max -digits 1
report_power -digits 6
