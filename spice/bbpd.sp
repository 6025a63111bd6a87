.subckt bbpd vdd vss ref div divb early

* reference buffer
* light load on the reference line
Nref_in_n refb ref vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* light load on the reference line
Nref_in_p refb ref vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* fanout of about 4 into tail, precharge and retiming gates
Nref_out_n clk refb vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* fanout of about 4 into tail, precharge and retiming gates
Nref_out_p clk refb vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cw_refb refb vss {wire_local_ff*1f}
Cw_clk clk vss {wire_local_ff*1f}

* late clock for the bypass
* minimum, sets about 8 ps of sampling window
Ndelay_a_n clk_delay clk vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum, sets about 8 ps of sampling window
Ndelay_a_p clk_delay clk vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* drives the two bypass gates
Ndelay_b_n clk_late clk_delay vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* drives the two bypass gates
Ndelay_b_p clk_late clk_delay vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_clk_delay clk_delay vss {wire_local_ff*1f}
Cw_clk_late clk_late vss {wire_local_ff*1f}

* data buffer
* the clock buffer puts the latch's sampling about 13 ps after the ref pin, and the latch's own
* integration adds 8 to 13 ps by corner. these two inverters delay div and divb by about as much, so
* the switching point stays within a few ps of the reference edge at every corner.
* one fin into 22, sets most of the delay
Ndata_in_div_n div_stage div vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* one fin into 22, sets most of the delay
Ndata_in_div_p div_stage div vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* sharp edge at the input pair
Ndata_out_div_n div_gate div_stage vss vss nmos_lvt nfin=12 l=20n asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
* narrower than the nmos, so div_gate and divb_gate cross near 0.3 V as the kit drivers did
Ndata_out_div_p div_gate div_stage vdd vdd pmos_lvt nfin=10 l=20n asej=7.29e-15 adej=7.29e-15 psej=5.94e-07 pdej=5.94e-07
* one fin into 22, sets most of the delay
Ndata_in_divb_n divb_stage divb vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* one fin into 22, sets most of the delay
Ndata_in_divb_p divb_stage divb vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches ndata_out_div_n
Ndata_out_divb_n divb_gate divb_stage vss vss nmos_lvt nfin=12 l=20n asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
* matches ndata_out_div_p
Ndata_out_divb_p divb_gate divb_stage vdd vdd pmos_lvt nfin=10 l=20n asej=7.29e-15 adej=7.29e-15 psej=5.94e-07 pdej=5.94e-07
Cw_div_stage div_stage vss {wire_local_ff*1f}
Cw_divb_stage divb_stage vss {wire_local_ff*1f}
Cw_div_gate div_gate vss {wire_local_ff*1f}
Cw_divb_gate divb_gate vss {wire_local_ff*1f}

* strongarm latch
* turns on within the clock edge, short aperture
Ntail tail clk vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* 14 mV pair sigma, about 0.15 ps at the div slew
Nin_div drain_div div_gate tail vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* matches nin_div
Nin_divb drain_divb divb_gate tail vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* div and divb keep moving after the edge, so the side that is ahead can lose its input device
* and stall near mid-rail. the bypass grounds both drains after the sampling window and lets the
* cross-coupled pair finish the decision on its own.
* as strong as the input device
Nbypass_div drain_div clk_late vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* matches nbypass_div
Nbypass_divb drain_divb clk_late vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* regeneration gm against about 1 fF of output load
Nlatch_n_div out_div out_divb drain_div vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches nlatch_n_div
Nlatch_n_divb out_divb out_div drain_divb vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* regeneration gm against about 1 fF of output load
Nlatch_p_div out_div out_divb vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches nlatch_p_div
Nlatch_p_divb out_divb out_div vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* restores the output well within the low half period
Npre_out_div out_div clk vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches npre_out_div
Npre_out_divb out_divb clk vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* minimum, clears the last decision from the drain
Npre_drain_div drain_div clk vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches npre_drain_div
Npre_drain_divb drain_divb clk vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_tail tail vss {wire_local_ff*1f}
Cw_drain_div drain_div vss {wire_local_ff*1f}
Cw_drain_divb drain_divb vss {wire_local_ff*1f}
Cw_out_div out_div vss {wire_local_ff*1f}
Cw_out_divb out_divb vss {wire_local_ff*1f}

* decision buffers
* the nand inputs load the latch outputs differently in each state. driven directly they gave
* 0.76 ps of hysteresis, so the latch sees only these inverters, which are reset every cycle.
* minimum load on the latch output
Nsense_div_n sense_div out_div vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum load on the latch output
Nsense_div_p sense_div out_div vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum, one nand input
Nset_drive_n setb sense_div vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum, one nand input
Nset_drive_p setb sense_div vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum load on the latch output
Nsense_divb_n sense_divb out_divb vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum load on the latch output
Nsense_divb_p sense_divb out_divb vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum, one nand input
Nreset_drive_n resetb sense_divb vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum, one nand input
Nreset_drive_p resetb sense_divb vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_sense_div sense_div vss {wire_local_ff*1f}
Cw_sense_divb sense_divb vss {wire_local_ff*1f}
Cw_setb setb vss {wire_local_ff*1f}
Cw_resetb resetb vss {wire_local_ff*1f}

* nand sr latch
* out_div falls when div is already high at the clock edge, which sets hold
* minimum
Nset_p hold setb vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum
Nset_fb_p hold hold_b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* stack of two, matches one pmos fin
Nset_fb_n hold hold_b set_mid vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* stack of two, matches one pmos fin
Nset_n set_mid setb vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* minimum
Nreset_p hold_b resetb vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum
Nreset_fb_p hold_b hold vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* stack of two, matches one pmos fin
Nreset_fb_n hold_b hold reset_mid vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* stack of two, matches one pmos fin
Nreset_n reset_mid resetb vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_hold hold vss {wire_local_ff*1f}
Cw_hold_b hold_b vss {wire_local_ff*1f}
Cw_set_mid set_mid vss {wire_local_ff*1f}
Cw_reset_mid reset_mid vss {wire_local_ff*1f}

* retiming clock
* minimum, the retiming edge has a half period of slack
Nretime_clk_n retime_clkb clk vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum, the retiming edge has a half period of slack
Nretime_clk_p retime_clkb clk vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_retime_clkb retime_clkb vss {wire_local_ff*1f}

* master, open while the reference is high
* minimum, data settles a half period early
Nmaster_pass_n master clk hold vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum, data settles a half period early
Nmaster_pass_p master retime_clkb hold vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum
Nmaster_inv_n master_b master vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum
Nmaster_inv_p master_b master vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum keeper
Nmaster_fb_n master_fb master_b vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum keeper
Nmaster_fb_p master_fb master_b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum keeper
Nmaster_keep_n master retime_clkb master_fb vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum keeper
Nmaster_keep_p master clk master_fb vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_master master vss {wire_local_ff*1f}
Cw_master_b master_b vss {wire_local_ff*1f}
Cw_master_fb master_fb vss {wire_local_ff*1f}

* slave, open while the reference is low
* minimum
Nslave_pass_n slave retime_clkb master_b vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum
Nslave_pass_p slave clk master_b vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum
Nslave_inv_n slave_b slave vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum
Nslave_inv_p slave_b slave vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum keeper
Nslave_fb_n slave_fb slave_b vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum keeper
Nslave_fb_p slave_fb slave_b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum keeper
Nslave_keep_n slave clk slave_fb vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum keeper
Nslave_keep_p slave retime_clkb slave_fb vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_slave slave vss {wire_local_ff*1f}
Cw_slave_b slave_b vss {wire_local_ff*1f}
Cw_slave_fb slave_fb vss {wire_local_ff*1f}

* output driver
* drives the 2 fF logic input and its wire
Nout_n early slave vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* drives the 2 fF logic input and its wire
Nout_p early slave vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

.ends bbpd
