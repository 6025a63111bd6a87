set top $::env(LOGIC_TOP)
foreach lib [split $::env(LOGIC_LIBS)] { read_liberty $lib }
read_verilog $::env(LOGIC_OUT)/$top.v
link_design $top

# library units are ps and fF
create_clock -name ref_clk -period 2500 [get_ports ref_clk]
create_clock -name div -period 2500 [get_ports div]
set_clock_transition 20 [get_clocks {ref_clk div}]

# the divided-edge counter crosses by its gray capture, hold and rst_n by their synchronisers
set_clock_groups -asynchronous -group ref_clk -group div
set_false_path -from [get_ports {hold rst_n}]

# early is retimed on the falling edge of ref, so half a period is left to the rising edge
set_input_delay 1250 -clock ref_clk [get_ports early]
set_input_delay 1000 -clock ref_clk [get_ports {psel penable pwrite paddr* pwdata*}]
set_input_delay 0 -clock ref_clk [get_ports {preset_* div_sel*}]
set_input_transition 20 [delete_from_list [all_inputs] [get_ports {ref_clk div}]]
set_load $::env(LOGIC_OUTPUT_LOAD_FF) [all_outputs]
set_output_delay 0 -clock ref_clk [all_outputs]

# activity in transitions per ref cycle
set_power_activity -input_ports [delete_from_list [all_inputs] [get_ports {ref_clk div early}]] -activity 0.0
set_power_activity -input_ports [get_ports early] -activity $::env(LOGIC_EARLY_ACTIVITY) -duty 0.5

report_checks -path_delay max -digits 1
report_checks -path_delay max -from [get_ports early] -digits 1
report_power -digits 6
