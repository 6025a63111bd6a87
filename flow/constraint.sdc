# times in ps, loads in fF
current_design wootick_logic

create_clock -name ref_clk -period 2500 [get_ports ref_clk]

# band 7 tops out at 6.02 ghz at ff, 105 c, 0.665 v and r -15 %. half and div are timed at 1.1 times
# that, halved and divided by 6. no liberty corner matches that crossing, so both corners take these
# periods and the slow liberty is the bound that counts
set div_period 906
set half_period 302
create_clock -name div -period $div_period [get_ports div]
create_clock -name half -period $half_period [get_ports half]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set data_inputs [delete_from_list [all_inputs] [get_ports {ref_clk div half}]]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $data_inputs
set_load 1.0 [all_outputs]

# the detectors retime their decisions on the falling edge of ref
set_input_delay 1250 -clock ref_clk [get_ports {early late far over}]
set_input_delay 1000 -clock ref_clk [get_ports {psel penable pwrite paddr* pwdata*}]
set_input_delay 0 -clock ref_clk [get_ports {preset_* div_sel* strobe_* hold rst_n}]
set_output_delay 0 -clock ref_clk [all_outputs]

# gray count into the falling-edge capture: each bit within one divided period, no hold relation
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref_clk]
set_max_delay $half_period -ignore_clock_latency -from [get_clocks half] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks half] -to [get_clocks ref_clk]

# hold and the release of rst_n reach the logic through two-stage synchronisers
set_max_delay 2500 -ignore_clock_latency -from [get_ports {hold rst_n}]
set_false_path -hold -from [get_ports {hold rst_n}]
