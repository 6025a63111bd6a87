.subckt line_detector vdd vss ref window tap0 tap0b tap1 tap1b tap2 tap2b tap3 tap3b tap4 tap4b late far over

* tap inputs
* the first nmos sets when a rising tap edge is seen, at about 0.035 ps per mv of its threshold,
* so it has two fins. the pmos only restores the node. all ten pins carry the same pair of stages
* two fins, half the offset variance of one
Ntap0_first_n tap0_first tap0 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* minimum, three fins of load on the tap buffer
Ntap0_first_p tap0_first tap0 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* fanout of about three
Ntap0_second_n tap0_second tap0_first vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* drives the arbiter's rising request
Ntap0_second_p tap0_second tap0_first vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Cw_tap0_first tap0_first vss {wire_local_ff*1f}
Cw_tap0_second tap0_second vss {wire_local_ff*1f}

* matches tap0_first_n
Ntap4_first_n tap4_first tap4 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches tap0_first_p
Ntap4_first_p tap4_first tap4 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_second_n
Ntap4_second_n tap4_second tap4_first vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* matches tap0_second_p
Ntap4_second_p tap4_second tap4_first vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Cw_tap4_first tap4_first vss {wire_local_ff*1f}
Cw_tap4_second tap4_second vss {wire_local_ff*1f}

* matches tap0_first_n
Ntap3_first_n tap3_first tap3 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches tap0_first_p
Ntap3_first_p tap3_first tap3 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_second_n
Ntap3_second_n tap3_second tap3_first vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* matches tap0_second_p
Ntap3_second_p tap3_second tap3_first vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Cw_tap3_first tap3_first vss {wire_local_ff*1f}
Cw_tap3_second tap3_second vss {wire_local_ff*1f}

* matches tap0_first_n
Ntap2_first_n tap2_first tap2 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches tap0_first_p
Ntap2_first_p tap2_first tap2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_second_n
Ntap2_second_n tap2_second tap2_first vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* matches tap0_second_p
Ntap2_second_p tap2_second tap2_first vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Cw_tap2_first tap2_first vss {wire_local_ff*1f}
Cw_tap2_second tap2_second vss {wire_local_ff*1f}

* matches tap0_first_n
Ntap0b_first_n tap0b_first tap0b vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches tap0_first_p
Ntap0b_first_p tap0b_first tap0b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_second_n
Ntap0b_second_n tap0b_second tap0b_first vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* matches tap0_second_p
Ntap0b_second_p tap0b_second tap0b_first vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Cw_tap0b_first tap0b_first vss {wire_local_ff*1f}
Cw_tap0b_second tap0b_second vss {wire_local_ff*1f}

* matches tap0_first_n
Ntap1_first_n tap1_first tap1 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches tap0_first_p
Ntap1_first_p tap1_first tap1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_second_n
Ntap1_second_n tap1_second tap1_first vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* matches tap0_second_p
Ntap1_second_p tap1_second tap1_first vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Cw_tap1_first tap1_first vss {wire_local_ff*1f}
Cw_tap1_second tap1_second vss {wire_local_ff*1f}

* matches tap0_first_n
Ntap1b_first_n tap1b_first tap1b vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches tap0_first_p
Ntap1b_first_p tap1b_first tap1b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_second_n
Ntap1b_second_n tap1b_second tap1b_first vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* matches tap0_second_p
Ntap1b_second_p tap1b_second tap1b_first vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Cw_tap1b_first tap1b_first vss {wire_local_ff*1f}
Cw_tap1b_second tap1b_second vss {wire_local_ff*1f}

* matches tap0_first_n
Ntap2b_first_n tap2b_first tap2b vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches tap0_first_p
Ntap2b_first_p tap2b_first tap2b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_second_n
Ntap2b_second_n tap2b_second tap2b_first vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* matches tap0_second_p
Ntap2b_second_p tap2b_second tap2b_first vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Cw_tap2b_first tap2b_first vss {wire_local_ff*1f}
Cw_tap2b_second tap2b_second vss {wire_local_ff*1f}

* matches tap0_first_n
Ntap3b_first_n tap3b_first tap3b vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches tap0_first_p
Ntap3b_first_p tap3b_first tap3b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_second_n
Ntap3b_second_n tap3b_second tap3b_first vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* matches tap0_second_p
Ntap3b_second_p tap3b_second tap3b_first vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Cw_tap3b_first tap3b_first vss {wire_local_ff*1f}
Cw_tap3b_second tap3b_second vss {wire_local_ff*1f}

* matches tap0_first_n
Ntap4b_first_n tap4b_first tap4b vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches tap0_first_p
Ntap4b_first_p tap4b_first tap4b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_second_n
Ntap4b_second_n tap4b_second tap4b_first vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* matches tap0_second_p
Ntap4b_second_p tap4b_second tap4b_first vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Cw_tap4b_first tap4b_first vss {wire_local_ff*1f}
Cw_tap4b_second tap4b_second vss {wire_local_ff*1f}

* select gates
* tap 0's gate passes one rising edge a reference cycle to the capture clock. open changes while
* tap 0 is low. the other request nodes carry the same gate with its enable tied high
* minimum, a light load on the request
Ntap0_select_p tap0_select tap0_second vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum, a light load on the request
Ntap0_select_enable_p tap0_select open vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum, a light load on the request
Ntap0_select_n tap0_select tap0_second tap0_select_mid vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum, a light load on the request
Ntap0_select_enable_n tap0_select_mid open vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_tap0_select tap0_select vss {wire_local_ff*1f}
Cw_tap0_select_mid tap0_select_mid vss {wire_local_ff*1f}

* matches tap0_select
Ntap4_select_p tap4_select tap4_second vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_select
Ntap4_select_enable_p tap4_select vdd vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_select
Ntap4_select_n tap4_select tap4_second tap4_select_mid vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_select
Ntap4_select_enable_n tap4_select_mid vdd vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_tap4_select tap4_select vss {wire_local_ff*1f}
Cw_tap4_select_mid tap4_select_mid vss {wire_local_ff*1f}

* matches tap0_select
Ntap3_select_p tap3_select tap3_second vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_select
Ntap3_select_enable_p tap3_select vdd vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_select
Ntap3_select_n tap3_select tap3_second tap3_select_mid vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_select
Ntap3_select_enable_n tap3_select_mid vdd vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_tap3_select tap3_select vss {wire_local_ff*1f}
Cw_tap3_select_mid tap3_select_mid vss {wire_local_ff*1f}

* matches tap0_select
Ntap2_select_p tap2_select tap2_second vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_select
Ntap2_select_enable_p tap2_select vdd vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_select
Ntap2_select_n tap2_select tap2_second tap2_select_mid vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_select
Ntap2_select_enable_n tap2_select_mid vdd vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_tap2_select tap2_select vss {wire_local_ff*1f}
Cw_tap2_select_mid tap2_select_mid vss {wire_local_ff*1f}

* coarse requests
* far and over need no precision, so their arbiters hang off a second pair of inverters
* minimum
Ntap0_coarse_a_n tap0_coarse_a tap0_second vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum
Ntap0_coarse_a_p tap0_coarse_a tap0_second vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_tap0_coarse_a tap0_coarse_a vss {wire_local_ff*1f}
* matches tap0_coarse_a
Ntap4_coarse_a_n tap4_coarse_a tap4_second vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_coarse_a
Ntap4_coarse_a_p tap4_coarse_a tap4_second vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_tap4_coarse_a tap4_coarse_a vss {wire_local_ff*1f}
* matches tap0_coarse_a
Ntap3_coarse_a_n tap3_coarse_a tap3_second vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_coarse_a
Ntap3_coarse_a_p tap3_coarse_a tap3_second vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_tap3_coarse_a tap3_coarse_a vss {wire_local_ff*1f}
* matches tap0_coarse_a
Ntap2_coarse_a_n tap2_coarse_a tap2_second vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches tap0_coarse_a
Ntap2_coarse_a_p tap2_coarse_a tap2_second vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_tap2_coarse_a tap2_coarse_a vss {wire_local_ff*1f}
* drives two arbiter inputs
Ntap0_coarse_b_n tap0_coarse tap0_coarse_a vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* drives two arbiter inputs
Ntap0_coarse_b_p tap0_coarse tap0_coarse_a vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_tap0_coarse tap0_coarse vss {wire_local_ff*1f}
* matches tap0_coarse_b
Ntap3_coarse_b_n tap3_coarse tap3_coarse_a vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches tap0_coarse_b
Ntap3_coarse_b_p tap3_coarse tap3_coarse_a vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_tap3_coarse tap3_coarse vss {wire_local_ff*1f}
* matches tap0_coarse_b
Ntap2_coarse_b_n tap2_coarse tap2_coarse_a vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches tap0_coarse_b
Ntap2_coarse_b_p tap2_coarse tap2_coarse_a vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_tap2_coarse tap2_coarse vss {wire_local_ff*1f}

* late input loads
* taps 3 and 2 do not feed the late arbiter, so their request nodes carry its input as a load
* gates of nlate_request_n_l and ntap0_second_delay_n
Ntap3_late_load_n vss tap3_second vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* gates of nlate_request_p_l and ntap0_second_delay_p
Ntap3_late_load_p vdd tap3_second vdd vdd pmos_lvt nfin=7 l=20n asej=5.103e-15 adej=5.103e-15 psej=4.32e-07 pdej=4.32e-07
* gates of nlate_request_n_l and ntap0_second_delay_n
Ntap2_late_load_n vss tap2_second vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* gates of nlate_request_p_l and ntap0_second_delay_p
Ntap2_late_load_p vdd tap2_second vdd vdd pmos_lvt nfin=7 l=20n asej=5.103e-15 adej=5.103e-15 psej=4.32e-07 pdej=4.32e-07

* capture clock
* the arbiter settles about 8 ps after the request at tt and 30 ps at ss. the flops sample
* 25 to 35 ps after the request, and a falling tap 0 can hand the grant over only a half period later
* minimum
Ncapture_first_n capture_first tap0_select vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum
Ncapture_first_p capture_first tap0_select vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum
Ncapture_second_n capture_second capture_first vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum
Ncapture_second_p capture_second capture_first vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum
Ncapture_third_n capture_third capture_second vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum
Ncapture_third_p capture_third capture_second vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* fanout of two
Ncapture_fourth_n capture_fourth capture_third vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* fanout of two
Ncapture_fourth_p capture_fourth capture_third vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* two flop clocks and the coarse clock
Ncapture_clock_n capture_clock capture_fourth vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* two flop clocks and the coarse clock
Ncapture_clock_p capture_clock capture_fourth vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cw_capture_first capture_first vss {wire_local_ff*1f}
Cw_capture_second capture_second vss {wire_local_ff*1f}
Cw_capture_third capture_third vss {wire_local_ff*1f}
Cw_capture_fourth capture_fourth vss {wire_local_ff*1f}
Cw_capture_clock capture_clock vss {wire_local_ff*1f}
* the coarse requests come two stages later, and so does their capture
* minimum
Ncoarse_capture_first_n coarse_capture_first capture_clock vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum
Ncoarse_capture_first_p coarse_capture_first capture_clock vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* two flop clocks
Ncoarse_capture_clock_n coarse_capture_clock coarse_capture_first vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* two flop clocks
Ncoarse_capture_clock_p coarse_capture_clock coarse_capture_first vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_coarse_capture_first coarse_capture_first vss {wire_local_ff*1f}
Cw_coarse_capture_clock coarse_capture_clock vss {wire_local_ff*1f}

* window
* window is taken twice on falling edges of tap 0 (rising edges of tap0b), and open = w1 and not w2
* is high for one whole period of tap 0
* minimum load on the divider output
Nwindow_in_n window_in window vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum load on the divider output
Nwindow_in_p window_in window vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* one flop input
Nwindow_buffer_n window_buffer window_in vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* one flop input
Nwindow_buffer_p window_buffer window_in vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_window_in window_in vss {wire_local_ff*1f}
Cw_window_buffer window_buffer vss {wire_local_ff*1f}
xfirst vdd vss tap0b_second window_buffer first_b line_flop
xsecond vdd vss tap0b_second first_b second line_flop
* stack of two, drives one select input
Nopen_first_p open first_b open_mid vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* stack of two, drives one select input
Nopen_second_p open_mid second vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches the pmos stack
Nopen_first_n open first_b vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches the pmos stack
Nopen_second_n open second vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_open open vss {wire_local_ff*1f}
Cw_open_mid open_mid vss {wire_local_ff*1f}

* request extensions
* minimum, two stages shorter than the capture clock
Ntap0_second_delay_n tap0_second_delay tap0_second vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum, two stages shorter than the capture clock
Ntap0_second_delay_p tap0_second_delay tap0_second vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum, two stages shorter than the capture clock
Ntap0_second_held_n tap0_second_held tap0_second_delay vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum, two stages shorter than the capture clock
Ntap0_second_held_p tap0_second_held tap0_second_delay vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_tap0_second_delay tap0_second_delay vss {wire_local_ff*1f}
Cw_tap0_second_held tap0_second_held vss {wire_local_ff*1f}
* matches ntap0_second_delay
Ntap4_second_delay_n tap4_second_delay tap4_second vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches ntap0_second_delay
Ntap4_second_delay_p tap4_second_delay tap4_second vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches ntap0_second_delay
Ntap4_second_held_n tap4_second_held tap4_second_delay vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches ntap0_second_delay
Ntap4_second_held_p tap4_second_held tap4_second_delay vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_tap4_second_delay tap4_second_delay vss {wire_local_ff*1f}
Cw_tap4_second_held tap4_second_held vss {wire_local_ff*1f}
* matches ntap0_second_delay
Ntap0_coarse_delay_n tap0_coarse_delay tap0_coarse vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches ntap0_second_delay
Ntap0_coarse_delay_p tap0_coarse_delay tap0_coarse vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches ntap0_second_delay
Ntap0_coarse_held_n tap0_coarse_held tap0_coarse_delay vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches ntap0_second_delay
Ntap0_coarse_held_p tap0_coarse_held tap0_coarse_delay vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_tap0_coarse_delay tap0_coarse_delay vss {wire_local_ff*1f}
Cw_tap0_coarse_held tap0_coarse_held vss {wire_local_ff*1f}
* matches ntap0_second_delay
Ntap3_coarse_delay_n tap3_coarse_delay tap3_coarse vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches ntap0_second_delay
Ntap3_coarse_delay_p tap3_coarse_delay tap3_coarse vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches ntap0_second_delay
Ntap3_coarse_held_n tap3_coarse_held tap3_coarse_delay vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches ntap0_second_delay
Ntap3_coarse_held_p tap3_coarse_held tap3_coarse_delay vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_tap3_coarse_delay tap3_coarse_delay vss {wire_local_ff*1f}
Cw_tap3_coarse_held tap3_coarse_held vss {wire_local_ff*1f}
* matches ntap0_second_delay
Ntap2_coarse_delay_n tap2_coarse_delay tap2_coarse vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches ntap0_second_delay
Ntap2_coarse_delay_p tap2_coarse_delay tap2_coarse vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches ntap0_second_delay
Ntap2_coarse_held_n tap2_coarse_held tap2_coarse_delay vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches ntap0_second_delay
Ntap2_coarse_held_p tap2_coarse_held tap2_coarse_delay vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_tap2_coarse_delay tap2_coarse_delay vss {wire_local_ff*1f}
Cw_tap2_coarse_held tap2_coarse_held vss {wire_local_ff*1f}

* late arbiter
* two cross-coupled nands grant the request that rises first and keep the grant while it
* stays high. each request is held by its own copy delayed by about the capture delay, so a
* tap that falls just after the selected tap 0 edge still reads high at the capture, and one
* that fell just before has handed the grant over by then
* three fins, as the nmos
Nlate_hold_p_l late_l late_r vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* stack of two, hands the grant over quickly
Nlate_request_p_l late_l tap0_second late_stack_l vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
* stack of two, hands the grant over quickly
Nlate_extend_p_l late_stack_l tap0_second_held vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
* three fins, a 12 mv sigma against the request slope
Nlate_request_n_l late_l tap0_second late_mid_l vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* three fins, a 12 mv sigma against the request slope
Nlate_extend_n_l late_l tap0_second_held late_mid_l vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* three fins, a 12 mv sigma against the request slope
Nlate_hold_n_l late_mid_l late_r vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* matches nlate_hold_p_l
Nlate_hold_p_r late_r late_l vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* matches nlate_request_p_l
Nlate_request_p_r late_r tap4_second late_stack_r vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
* matches nlate_extend_p_l
Nlate_extend_p_r late_stack_r tap4_second_held vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
* matches nlate_request_n_l
Nlate_request_n_r late_r tap4_second late_mid_r vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* matches nlate_extend_n_l
Nlate_extend_n_r late_r tap4_second_held late_mid_r vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* matches nlate_hold_n_l
Nlate_hold_n_r late_mid_r late_l vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* minimum load on the arbiter
Nlate_sense_l_n late_sense_l late_l vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum load on the arbiter
Nlate_sense_l_p late_sense_l late_l vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches nlate_sense_l_n
Nlate_sense_r_n late_sense_r late_r vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches nlate_sense_l_p
Nlate_sense_r_p late_sense_r late_r vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_late_l late_l vss {wire_local_ff*1f}
Cw_late_r late_r vss {wire_local_ff*1f}
Cw_late_stack_l late_stack_l vss {wire_local_ff*1f}
Cw_late_stack_r late_stack_r vss {wire_local_ff*1f}
Cw_late_mid_l late_mid_l vss {wire_local_ff*1f}
Cw_late_mid_r late_mid_r vss {wire_local_ff*1f}
Cw_late_sense_l late_sense_l vss {wire_local_ff*1f}
Cw_late_sense_r late_sense_r vss {wire_local_ff*1f}
* the twin flop gives late_sense_r the same load as late_sense_l
xlate_capture vdd vss capture_clock late_sense_l late_b line_flop
xlate_twin vdd vss capture_clock late_sense_r late_twin_b line_flop

* far arbiter
* two fins, as the nmos
Nfar_hold_p_l far_l far_r vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* stack of two, hands the grant over quickly
Nfar_request_p_l far_l tap0_coarse far_stack_l vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* stack of two, hands the grant over quickly
Nfar_extend_p_l far_stack_l tap0_coarse_held vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* two fins, hands the grant over within the capture delay
Nfar_request_n_l far_l tap0_coarse far_mid_l vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* two fins, hands the grant over within the capture delay
Nfar_extend_n_l far_l tap0_coarse_held far_mid_l vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* two fins, hands the grant over within the capture delay
Nfar_hold_n_l far_mid_l far_r vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches nfar_hold_p_l
Nfar_hold_p_r far_r far_l vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches nfar_request_p_l
Nfar_request_p_r far_r tap3_coarse far_stack_r vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* matches nfar_extend_p_l
Nfar_extend_p_r far_stack_r tap3_coarse_held vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* matches nfar_request_n_l
Nfar_request_n_r far_r tap3_coarse far_mid_r vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches nfar_extend_n_l
Nfar_extend_n_r far_r tap3_coarse_held far_mid_r vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches nfar_hold_n_l
Nfar_hold_n_r far_mid_r far_l vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* minimum load on the arbiter
Nfar_sense_l_n far_sense_l far_l vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum load on the arbiter
Nfar_sense_l_p far_sense_l far_l vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches nfar_sense_l_n
Nfar_sense_r_n far_sense_r far_r vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches nfar_sense_l_p
Nfar_sense_r_p far_sense_r far_r vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_far_l far_l vss {wire_local_ff*1f}
Cw_far_r far_r vss {wire_local_ff*1f}
Cw_far_stack_l far_stack_l vss {wire_local_ff*1f}
Cw_far_stack_r far_stack_r vss {wire_local_ff*1f}
Cw_far_mid_l far_mid_l vss {wire_local_ff*1f}
Cw_far_mid_r far_mid_r vss {wire_local_ff*1f}
Cw_far_sense_l far_sense_l vss {wire_local_ff*1f}
Cw_far_sense_r far_sense_r vss {wire_local_ff*1f}
xfar_capture vdd vss coarse_capture_clock far_sense_l far_b line_flop

* over arbiter
* two fins, as the nmos
Nover_hold_p_l over_l over_r vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* stack of two, hands the grant over quickly
Nover_request_p_l over_l tap0_coarse over_stack_l vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* stack of two, hands the grant over quickly
Nover_extend_p_l over_stack_l tap0_coarse_held vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* two fins, hands the grant over within the capture delay
Nover_request_n_l over_l tap0_coarse over_mid_l vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* two fins, hands the grant over within the capture delay
Nover_extend_n_l over_l tap0_coarse_held over_mid_l vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* two fins, hands the grant over within the capture delay
Nover_hold_n_l over_mid_l over_r vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches nover_hold_p_l
Nover_hold_p_r over_r over_l vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches nover_request_p_l
Nover_request_p_r over_r tap2_coarse over_stack_r vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* matches nover_extend_p_l
Nover_extend_p_r over_stack_r tap2_coarse_held vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* matches nover_request_n_l
Nover_request_n_r over_r tap2_coarse over_mid_r vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches nover_extend_n_l
Nover_extend_n_r over_r tap2_coarse_held over_mid_r vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* matches nover_hold_n_l
Nover_hold_n_r over_mid_r over_l vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* minimum load on the arbiter
Nover_sense_l_n over_sense_l over_l vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* minimum load on the arbiter
Nover_sense_l_p over_sense_l over_l vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches nover_sense_l_n
Nover_sense_r_n over_sense_r over_r vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* matches nover_sense_l_p
Nover_sense_r_p over_sense_r over_r vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_over_l over_l vss {wire_local_ff*1f}
Cw_over_r over_r vss {wire_local_ff*1f}
Cw_over_stack_l over_stack_l vss {wire_local_ff*1f}
Cw_over_stack_r over_stack_r vss {wire_local_ff*1f}
Cw_over_mid_l over_mid_l vss {wire_local_ff*1f}
Cw_over_mid_r over_mid_r vss {wire_local_ff*1f}
Cw_over_sense_l over_sense_l vss {wire_local_ff*1f}
Cw_over_sense_r over_sense_r vss {wire_local_ff*1f}
* over is the grant of tap 2
xover_capture vdd vss coarse_capture_clock over_sense_r over_b line_flop

* retiming on the falling reference edge
* the retiming flops open on the rising edge of ref_in, the complement of ref
* light load on the reference line
Nref_in_n ref_in ref vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* light load on the reference line
Nref_in_p ref_in ref vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_ref_in ref_in vss {wire_local_ff*1f}
xlate_retime vdd vss ref_in late_b late line_flop
xfar_retime vdd vss ref_in far_b far line_flop
xover_retime vdd vss ref_in over_b over line_flop

.ends line_detector

.subckt line_flop vdd vss clk d qn

* clock complements
Nclock_n clockb clk vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nclock_p clockb clk vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nclocki_n clocki clockb vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nclocki_p clocki clockb vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* master, open while clk is low
Nmaster_pass_n master clockb d vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmaster_pass_p master clocki d vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmaster_inv_n master_b master vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmaster_inv_p master_b master vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmaster_fb_n master_fb master_b vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmaster_fb_p master_fb master_b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmaster_keep_n master clocki master_fb vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmaster_keep_p master clockb master_fb vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* slave, open while clk is high
Nslave_pass_n slave clocki master_b vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nslave_pass_p slave clockb master_b vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nslave_inv_n slave_b slave vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nslave_inv_p slave_b slave vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nslave_fb_n slave_fb slave_b vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nslave_fb_p slave_fb slave_b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nslave_keep_n slave clockb slave_fb vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nslave_keep_p slave clocki slave_fb vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* output, the complement of the captured d
* two fins drive the next flop or gate and the logic pin
Nout_n qn slave_b vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nout_p qn slave_b vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

Cw_clockb clockb vss {wire_local_ff*1f}
Cw_clocki clocki vss {wire_local_ff*1f}
Cw_master master vss {wire_local_ff*1f}
Cw_master_b master_b vss {wire_local_ff*1f}
Cw_master_fb master_fb vss {wire_local_ff*1f}
Cw_slave slave vss {wire_local_ff*1f}
Cw_slave_b slave_b vss {wire_local_ff*1f}
Cw_slave_fb slave_fb vss {wire_local_ff*1f}
.ends line_flop
