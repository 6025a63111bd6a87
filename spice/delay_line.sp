.subckt delay_line vdd vss vline inp inn clk_i clk_q tap0 tap0b tap1 tap1b tap2 tap2b tap3 tap3b tap4 tap4b

* input conditioning
* one fin a side on the buffer's out and outb, then a fan-out of seven into cell 0
Ninput_t_n pre0t inn vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninput_t_p pre0t inn vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninput_c_n pre0c inp vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninput_c_p pre0c inp vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninput2_t_n in0t pre0t vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ninput2_t_p in0t pre0t vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ninput2_c_n in0c pre0c vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ninput2_c_p in0c pre0c vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cw_pre0t pre0t vss {wire_local_ff*1f}
Cw_pre0c pre0c vss {wire_local_ff*1f}
Cw_in0t in0t vss {wire_local_ff*1f}
Cw_in0c in0c vss {wire_local_ff*1f}

* cell 0
* switch, carries the largest starved current with a small drop
Nswitch_a0t ma0t in0t vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* starved pull-up, the only current the dac sets. it sits at the output, so its drain is low and
* saturated when the ramp starts and no charge is shared from the switch node
Nstarve_a0t a0t vline ma0t vdd pmos_lvt nfin=24 l=100n asej=1.7496e-14 adej=1.7496e-14 psej=1.35e-06 pdej=1.35e-06
* resets the ramp against the full starved current before the partner of b falls
Nreset_a0t a0t in0t vss vss nmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
* trips on the slow ramp. 100 gate-fins for its offset, short enough that it meets no pull-up
Npull_b0t b0t a0t vss vss nmos_lvt nfin=20 l=100n asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
* off while a ramps, so the trip meets no opposing current. on again once the previous cell is
* high, a cell ahead of the partner's fall
Nenable_b0t mb0t pre0t vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
* b rises on the partner's fall, so both edges of b follow a starved rise and the line keeps
* its pulse width at every delay
Ncross_b0t b0t b0c mb0t vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
* minimum, enables the next cell
Nenable0t_n e0t b0t vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nenable0t_p e0t b0t vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_ma0t ma0t vss {wire_local_ff*1f}
Cw_a0t a0t vss {wire_local_ff*1f}
Cw_mb0t mb0t vss {wire_local_ff*1f}
Cw_b0t b0t vss {wire_local_ff*1f}
Cw_e0t e0t vss {wire_local_ff*1f}
Nswitch_a0c ma0c in0c vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nstarve_a0c a0c vline ma0c vdd pmos_lvt nfin=24 l=100n asej=1.7496e-14 adej=1.7496e-14 psej=1.35e-06 pdej=1.35e-06
Nreset_a0c a0c in0c vss vss nmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Npull_b0c b0c a0c vss vss nmos_lvt nfin=20 l=100n asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
Nenable_b0c mb0c pre0c vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ncross_b0c b0c b0t mb0c vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nenable0c_n e0c b0c vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nenable0c_p e0c b0c vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_ma0c ma0c vss {wire_local_ff*1f}
Cw_a0c a0c vss {wire_local_ff*1f}
Cw_mb0c mb0c vss {wire_local_ff*1f}
Cw_b0c b0c vss {wire_local_ff*1f}
Cw_e0c e0c vss {wire_local_ff*1f}

* cell 1
Nswitch_a1t ma1t b0t vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nstarve_a1t a1t vline ma1t vdd pmos_lvt nfin=24 l=100n asej=1.7496e-14 adej=1.7496e-14 psej=1.35e-06 pdej=1.35e-06
Nreset_a1t a1t b0t vss vss nmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Npull_b1t b1t a1t vss vss nmos_lvt nfin=20 l=100n asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
Nenable_b1t mb1t e0t vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ncross_b1t b1t b1c mb1t vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nenable1t_n e1t b1t vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nenable1t_p e1t b1t vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_ma1t ma1t vss {wire_local_ff*1f}
Cw_a1t a1t vss {wire_local_ff*1f}
Cw_mb1t mb1t vss {wire_local_ff*1f}
Cw_b1t b1t vss {wire_local_ff*1f}
Cw_e1t e1t vss {wire_local_ff*1f}
Nswitch_a1c ma1c b0c vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nstarve_a1c a1c vline ma1c vdd pmos_lvt nfin=24 l=100n asej=1.7496e-14 adej=1.7496e-14 psej=1.35e-06 pdej=1.35e-06
Nreset_a1c a1c b0c vss vss nmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Npull_b1c b1c a1c vss vss nmos_lvt nfin=20 l=100n asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
Nenable_b1c mb1c e0c vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ncross_b1c b1c b1t mb1c vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nenable1c_n e1c b1c vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nenable1c_p e1c b1c vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_ma1c ma1c vss {wire_local_ff*1f}
Cw_a1c a1c vss {wire_local_ff*1f}
Cw_mb1c mb1c vss {wire_local_ff*1f}
Cw_b1c b1c vss {wire_local_ff*1f}
Cw_e1c e1c vss {wire_local_ff*1f}

* cell 2
Nswitch_a2t ma2t b1t vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nstarve_a2t a2t vline ma2t vdd pmos_lvt nfin=24 l=100n asej=1.7496e-14 adej=1.7496e-14 psej=1.35e-06 pdej=1.35e-06
Nreset_a2t a2t b1t vss vss nmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Npull_b2t b2t a2t vss vss nmos_lvt nfin=20 l=100n asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
Nenable_b2t mb2t e1t vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ncross_b2t b2t b2c mb2t vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nenable2t_n e2t b2t vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nenable2t_p e2t b2t vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_ma2t ma2t vss {wire_local_ff*1f}
Cw_a2t a2t vss {wire_local_ff*1f}
Cw_mb2t mb2t vss {wire_local_ff*1f}
Cw_b2t b2t vss {wire_local_ff*1f}
Cw_e2t e2t vss {wire_local_ff*1f}
Nswitch_a2c ma2c b1c vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nstarve_a2c a2c vline ma2c vdd pmos_lvt nfin=24 l=100n asej=1.7496e-14 adej=1.7496e-14 psej=1.35e-06 pdej=1.35e-06
Nreset_a2c a2c b1c vss vss nmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Npull_b2c b2c a2c vss vss nmos_lvt nfin=20 l=100n asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
Nenable_b2c mb2c e1c vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ncross_b2c b2c b2t mb2c vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nenable2c_n e2c b2c vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nenable2c_p e2c b2c vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_ma2c ma2c vss {wire_local_ff*1f}
Cw_a2c a2c vss {wire_local_ff*1f}
Cw_mb2c mb2c vss {wire_local_ff*1f}
Cw_b2c b2c vss {wire_local_ff*1f}
Cw_e2c e2c vss {wire_local_ff*1f}

* cell 3
Nswitch_a3t ma3t b2t vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nstarve_a3t a3t vline ma3t vdd pmos_lvt nfin=24 l=100n asej=1.7496e-14 adej=1.7496e-14 psej=1.35e-06 pdej=1.35e-06
Nreset_a3t a3t b2t vss vss nmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Npull_b3t b3t a3t vss vss nmos_lvt nfin=20 l=100n asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
Nenable_b3t mb3t e2t vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ncross_b3t b3t b3c mb3t vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nenable3t_n e3t b3t vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nenable3t_p e3t b3t vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_ma3t ma3t vss {wire_local_ff*1f}
Cw_a3t a3t vss {wire_local_ff*1f}
Cw_mb3t mb3t vss {wire_local_ff*1f}
Cw_b3t b3t vss {wire_local_ff*1f}
Cw_e3t e3t vss {wire_local_ff*1f}
Nswitch_a3c ma3c b2c vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nstarve_a3c a3c vline ma3c vdd pmos_lvt nfin=24 l=100n asej=1.7496e-14 adej=1.7496e-14 psej=1.35e-06 pdej=1.35e-06
Nreset_a3c a3c b2c vss vss nmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Npull_b3c b3c a3c vss vss nmos_lvt nfin=20 l=100n asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
Nenable_b3c mb3c e2c vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ncross_b3c b3c b3t mb3c vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nenable3c_n e3c b3c vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nenable3c_p e3c b3c vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_ma3c ma3c vss {wire_local_ff*1f}
Cw_a3c a3c vss {wire_local_ff*1f}
Cw_mb3c mb3c vss {wire_local_ff*1f}
Cw_b3c b3c vss {wire_local_ff*1f}
Cw_e3c e3c vss {wire_local_ff*1f}

* cell 4
Nswitch_a4t ma4t b3t vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nstarve_a4t a4t vline ma4t vdd pmos_lvt nfin=24 l=100n asej=1.7496e-14 adej=1.7496e-14 psej=1.35e-06 pdej=1.35e-06
Nreset_a4t a4t b3t vss vss nmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Npull_b4t b4t a4t vss vss nmos_lvt nfin=20 l=100n asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
Nenable_b4t mb4t e3t vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ncross_b4t b4t b4c mb4t vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nenable4t_n e4t b4t vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nenable4t_p e4t b4t vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_ma4t ma4t vss {wire_local_ff*1f}
Cw_a4t a4t vss {wire_local_ff*1f}
Cw_mb4t mb4t vss {wire_local_ff*1f}
Cw_b4t b4t vss {wire_local_ff*1f}
Cw_e4t e4t vss {wire_local_ff*1f}
Nswitch_a4c ma4c b3c vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nstarve_a4c a4c vline ma4c vdd pmos_lvt nfin=24 l=100n asej=1.7496e-14 adej=1.7496e-14 psej=1.35e-06 pdej=1.35e-06
Nreset_a4c a4c b3c vss vss nmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Npull_b4c b4c a4c vss vss nmos_lvt nfin=20 l=100n asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
Nenable_b4c mb4c e3c vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ncross_b4c b4c b4t mb4c vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nenable4c_n e4c b4c vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nenable4c_p e4c b4c vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_ma4c ma4c vss {wire_local_ff*1f}
Cw_a4c a4c vss {wire_local_ff*1f}
Cw_mb4c mb4c vss {wire_local_ff*1f}
Cw_b4c b4c vss {wire_local_ff*1f}
Cw_e4c e4c vss {wire_local_ff*1f}

* cell 5, a dummy that loads cell 4 as every cell loads the one before it
Nswitch_a5t ma5t b4t vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nstarve_a5t a5t vline ma5t vdd pmos_lvt nfin=24 l=100n asej=1.7496e-14 adej=1.7496e-14 psej=1.35e-06 pdej=1.35e-06
Nreset_a5t a5t b4t vss vss nmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Npull_b5t b5t a5t vss vss nmos_lvt nfin=20 l=100n asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
Nenable_b5t mb5t e4t vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ncross_b5t b5t b5c mb5t vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nenable5t_n e5t b5t vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nenable5t_p e5t b5t vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_ma5t ma5t vss {wire_local_ff*1f}
Cw_a5t a5t vss {wire_local_ff*1f}
Cw_mb5t mb5t vss {wire_local_ff*1f}
Cw_b5t b5t vss {wire_local_ff*1f}
Cw_e5t e5t vss {wire_local_ff*1f}
Nswitch_a5c ma5c b4c vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nstarve_a5c a5c vline ma5c vdd pmos_lvt nfin=24 l=100n asej=1.7496e-14 adej=1.7496e-14 psej=1.35e-06 pdej=1.35e-06
Nreset_a5c a5c b4c vss vss nmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Npull_b5c b5c a5c vss vss nmos_lvt nfin=20 l=100n asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
Nenable_b5c mb5c e4c vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ncross_b5c b5c b5t mb5c vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nenable5c_n e5c b5c vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nenable5c_p e5c b5c vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_ma5c ma5c vss {wire_local_ff*1f}
Cw_a5c a5c vss {wire_local_ff*1f}
Cw_mb5c mb5c vss {wire_local_ff*1f}
Cw_b5c b5c vss {wire_local_ff*1f}
Cw_e5c e5c vss {wire_local_ff*1f}

* tap buffers
* a tap rises when its cell's b falls, on the starved rise of a
Ntap0t_n tap0 b0t vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ntap0t_p tap0 b0t vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ntap0c_n tap0b b0c vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ntap0c_p tap0b b0c vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ntap1t_n tap1 b1t vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ntap1t_p tap1 b1t vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ntap1c_n tap1b b1c vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ntap1c_p tap1b b1c vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ntap2t_n tap2 b2t vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ntap2t_p tap2 b2t vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ntap2c_n tap2b b2c vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ntap2c_p tap2b b2c vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ntap3t_n tap3 b3t vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ntap3t_p tap3 b3t vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ntap3c_n tap3b b3c vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ntap3c_p tap3b b3c vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ntap4t_n tap4 b4t vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ntap4t_p tap4 b4t vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ntap4c_n tap4b b4c vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ntap4c_p tap4b b4c vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ntap5t_n spare5t b5t vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ntap5t_p spare5t b5t vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ntap5c_n spare5c b5c vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ntap5c_p spare5c b5c vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cw_spare5t spare5t vss {wire_local_ff*1f}
Cw_spare5c spare5c vss {wire_local_ff*1f}

* drivers
* clk_i and clk_q rise on the rising tap and fall on the rising complement, so the driver's own
* rise and fall difference is the same on both and their duty cycles differ by mismatch alone
* set pulse on the rising tap
Ndrvi_x1_n drvi_x1 tap0 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_x1_p drvi_x1 tap0 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_x2_n drvi_x2 drvi_x1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_x2_p drvi_x2 drvi_x1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_x3_n drvi_x3 drvi_x2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_x3_p drvi_x3 drvi_x2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_setpa drvi_sp tap0 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_setpb drvi_sp drvi_x3 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_setna drvi_sp tap0 drvi_sm vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndrvi_setnb drvi_sm drvi_x3 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* reset pulse on the rising complement
* one inversion more than the set path, so it is sized to fall fast
Ndrvi_y0_n drvi_y0 tap0b vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ndrvi_y0_p drvi_y0 tap0b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_y1_n drvi_y1 drvi_y0 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_y1_p drvi_y1 drvi_y0 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_y2_n drvi_y2 drvi_y1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_y2_p drvi_y2 drvi_y1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_y3_n drvi_y3 drvi_y2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_y3_p drvi_y3 drvi_y2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_rstpa drvi_rm drvi_y0 vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ndrvi_rstpb drvi_rp drvi_y3 drvi_rm vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ndrvi_rstna drvi_rp drvi_y0 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_rstnb drvi_rp drvi_y3 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* output and keeper
Ndrvi_set clk_i drvi_sp vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndrvi_reset clk_i drvi_rp vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndrvi_keep_n drvi_zk clk_i vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_keep_p drvi_zk clk_i vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_hold_n clk_i drvi_zk vss vss nmos_lvt nfin=1 l=40n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvi_hold_p clk_i drvi_zk vdd vdd pmos_lvt nfin=1 l=40n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_drvi_x1 drvi_x1 vss {wire_local_ff*1f}
Cw_drvi_x2 drvi_x2 vss {wire_local_ff*1f}
Cw_drvi_x3 drvi_x3 vss {wire_local_ff*1f}
Cw_drvi_sp drvi_sp vss {wire_local_ff*1f}
Cw_drvi_sm drvi_sm vss {wire_local_ff*1f}
Cw_drvi_y0 drvi_y0 vss {wire_local_ff*1f}
Cw_drvi_y1 drvi_y1 vss {wire_local_ff*1f}
Cw_drvi_y2 drvi_y2 vss {wire_local_ff*1f}
Cw_drvi_y3 drvi_y3 vss {wire_local_ff*1f}
Cw_drvi_rm drvi_rm vss {wire_local_ff*1f}
Cw_drvi_rp drvi_rp vss {wire_local_ff*1f}
Cw_drvi_zk drvi_zk vss {wire_local_ff*1f}
Cw_zi clk_i vss {wire_local_ff*1f}
* set pulse on the rising tap
Ndrvq_x1_n drvq_x1 tap1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_x1_p drvq_x1 tap1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_x2_n drvq_x2 drvq_x1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_x2_p drvq_x2 drvq_x1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_x3_n drvq_x3 drvq_x2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_x3_p drvq_x3 drvq_x2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_setpa drvq_sp tap1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_setpb drvq_sp drvq_x3 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_setna drvq_sp tap1 drvq_sm vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndrvq_setnb drvq_sm drvq_x3 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* reset pulse on the rising complement
* one inversion more than the set path, so it is sized to fall fast
Ndrvq_y0_n drvq_y0 tap1b vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ndrvq_y0_p drvq_y0 tap1b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_y1_n drvq_y1 drvq_y0 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_y1_p drvq_y1 drvq_y0 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_y2_n drvq_y2 drvq_y1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_y2_p drvq_y2 drvq_y1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_y3_n drvq_y3 drvq_y2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_y3_p drvq_y3 drvq_y2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_rstpa drvq_rm drvq_y0 vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ndrvq_rstpb drvq_rp drvq_y3 drvq_rm vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ndrvq_rstna drvq_rp drvq_y0 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_rstnb drvq_rp drvq_y3 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* output and keeper
Ndrvq_set clk_q drvq_sp vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndrvq_reset clk_q drvq_rp vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndrvq_keep_n drvq_zk clk_q vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_keep_p drvq_zk clk_q vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_hold_n clk_q drvq_zk vss vss nmos_lvt nfin=1 l=40n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrvq_hold_p clk_q drvq_zk vdd vdd pmos_lvt nfin=1 l=40n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_drvq_x1 drvq_x1 vss {wire_local_ff*1f}
Cw_drvq_x2 drvq_x2 vss {wire_local_ff*1f}
Cw_drvq_x3 drvq_x3 vss {wire_local_ff*1f}
Cw_drvq_sp drvq_sp vss {wire_local_ff*1f}
Cw_drvq_sm drvq_sm vss {wire_local_ff*1f}
Cw_drvq_y0 drvq_y0 vss {wire_local_ff*1f}
Cw_drvq_y1 drvq_y1 vss {wire_local_ff*1f}
Cw_drvq_y2 drvq_y2 vss {wire_local_ff*1f}
Cw_drvq_y3 drvq_y3 vss {wire_local_ff*1f}
Cw_drvq_rm drvq_rm vss {wire_local_ff*1f}
Cw_drvq_rp drvq_rp vss {wire_local_ff*1f}
Cw_drvq_zk drvq_zk vss {wire_local_ff*1f}
Cw_zq clk_q vss {wire_local_ff*1f}

* dummy drivers, so taps 2 to 4 carry the load of taps 0 and 1 and the detector compares equal edges
* set pulse on the rising tap
Ndrv2_x1_n drv2_x1 tap2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_x1_p drv2_x1 tap2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_x2_n drv2_x2 drv2_x1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_x2_p drv2_x2 drv2_x1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_x3_n drv2_x3 drv2_x2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_x3_p drv2_x3 drv2_x2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_setpa drv2_sp tap2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_setpb drv2_sp drv2_x3 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_setna drv2_sp tap2 drv2_sm vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndrv2_setnb drv2_sm drv2_x3 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* reset pulse on the rising complement
* one inversion more than the set path, so it is sized to fall fast
Ndrv2_y0_n drv2_y0 tap2b vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ndrv2_y0_p drv2_y0 tap2b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_y1_n drv2_y1 drv2_y0 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_y1_p drv2_y1 drv2_y0 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_y2_n drv2_y2 drv2_y1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_y2_p drv2_y2 drv2_y1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_y3_n drv2_y3 drv2_y2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_y3_p drv2_y3 drv2_y2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_rstpa drv2_rm drv2_y0 vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ndrv2_rstpb drv2_rp drv2_y3 drv2_rm vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ndrv2_rstna drv2_rp drv2_y0 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_rstnb drv2_rp drv2_y3 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* output and keeper
Ndrv2_set z2 drv2_sp vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndrv2_reset z2 drv2_rp vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndrv2_keep_n drv2_zk z2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_keep_p drv2_zk z2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_hold_n z2 drv2_zk vss vss nmos_lvt nfin=1 l=40n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv2_hold_p z2 drv2_zk vdd vdd pmos_lvt nfin=1 l=40n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_drv2_x1 drv2_x1 vss {wire_local_ff*1f}
Cw_drv2_x2 drv2_x2 vss {wire_local_ff*1f}
Cw_drv2_x3 drv2_x3 vss {wire_local_ff*1f}
Cw_drv2_sp drv2_sp vss {wire_local_ff*1f}
Cw_drv2_sm drv2_sm vss {wire_local_ff*1f}
Cw_drv2_y0 drv2_y0 vss {wire_local_ff*1f}
Cw_drv2_y1 drv2_y1 vss {wire_local_ff*1f}
Cw_drv2_y2 drv2_y2 vss {wire_local_ff*1f}
Cw_drv2_y3 drv2_y3 vss {wire_local_ff*1f}
Cw_drv2_rm drv2_rm vss {wire_local_ff*1f}
Cw_drv2_rp drv2_rp vss {wire_local_ff*1f}
Cw_drv2_zk drv2_zk vss {wire_local_ff*1f}
Cw_z2 z2 vss {wire_local_ff*1f}
* input stage of a root buffer
Nroot2_n root2 z2 vss vss nmos_lvt nfin=12 l=20n asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Nroot2_p root2 z2 vdd vdd pmos_lvt nfin=12 l=20n asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Cw_root2 root2 vss {wire_local_ff*1f}
* set pulse on the rising tap
Ndrv3_x1_n drv3_x1 tap3 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_x1_p drv3_x1 tap3 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_x2_n drv3_x2 drv3_x1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_x2_p drv3_x2 drv3_x1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_x3_n drv3_x3 drv3_x2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_x3_p drv3_x3 drv3_x2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_setpa drv3_sp tap3 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_setpb drv3_sp drv3_x3 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_setna drv3_sp tap3 drv3_sm vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndrv3_setnb drv3_sm drv3_x3 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* reset pulse on the rising complement
* one inversion more than the set path, so it is sized to fall fast
Ndrv3_y0_n drv3_y0 tap3b vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ndrv3_y0_p drv3_y0 tap3b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_y1_n drv3_y1 drv3_y0 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_y1_p drv3_y1 drv3_y0 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_y2_n drv3_y2 drv3_y1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_y2_p drv3_y2 drv3_y1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_y3_n drv3_y3 drv3_y2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_y3_p drv3_y3 drv3_y2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_rstpa drv3_rm drv3_y0 vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ndrv3_rstpb drv3_rp drv3_y3 drv3_rm vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ndrv3_rstna drv3_rp drv3_y0 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_rstnb drv3_rp drv3_y3 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* output and keeper
Ndrv3_set z3 drv3_sp vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndrv3_reset z3 drv3_rp vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndrv3_keep_n drv3_zk z3 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_keep_p drv3_zk z3 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_hold_n z3 drv3_zk vss vss nmos_lvt nfin=1 l=40n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv3_hold_p z3 drv3_zk vdd vdd pmos_lvt nfin=1 l=40n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_drv3_x1 drv3_x1 vss {wire_local_ff*1f}
Cw_drv3_x2 drv3_x2 vss {wire_local_ff*1f}
Cw_drv3_x3 drv3_x3 vss {wire_local_ff*1f}
Cw_drv3_sp drv3_sp vss {wire_local_ff*1f}
Cw_drv3_sm drv3_sm vss {wire_local_ff*1f}
Cw_drv3_y0 drv3_y0 vss {wire_local_ff*1f}
Cw_drv3_y1 drv3_y1 vss {wire_local_ff*1f}
Cw_drv3_y2 drv3_y2 vss {wire_local_ff*1f}
Cw_drv3_y3 drv3_y3 vss {wire_local_ff*1f}
Cw_drv3_rm drv3_rm vss {wire_local_ff*1f}
Cw_drv3_rp drv3_rp vss {wire_local_ff*1f}
Cw_drv3_zk drv3_zk vss {wire_local_ff*1f}
Cw_z3 z3 vss {wire_local_ff*1f}
* input stage of a root buffer
Nroot3_n root3 z3 vss vss nmos_lvt nfin=12 l=20n asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Nroot3_p root3 z3 vdd vdd pmos_lvt nfin=12 l=20n asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Cw_root3 root3 vss {wire_local_ff*1f}
* set pulse on the rising tap
Ndrv4_x1_n drv4_x1 tap4 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_x1_p drv4_x1 tap4 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_x2_n drv4_x2 drv4_x1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_x2_p drv4_x2 drv4_x1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_x3_n drv4_x3 drv4_x2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_x3_p drv4_x3 drv4_x2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_setpa drv4_sp tap4 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_setpb drv4_sp drv4_x3 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_setna drv4_sp tap4 drv4_sm vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndrv4_setnb drv4_sm drv4_x3 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* reset pulse on the rising complement
* one inversion more than the set path, so it is sized to fall fast
Ndrv4_y0_n drv4_y0 tap4b vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ndrv4_y0_p drv4_y0 tap4b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_y1_n drv4_y1 drv4_y0 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_y1_p drv4_y1 drv4_y0 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_y2_n drv4_y2 drv4_y1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_y2_p drv4_y2 drv4_y1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_y3_n drv4_y3 drv4_y2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_y3_p drv4_y3 drv4_y2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_rstpa drv4_rm drv4_y0 vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ndrv4_rstpb drv4_rp drv4_y3 drv4_rm vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ndrv4_rstna drv4_rp drv4_y0 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_rstnb drv4_rp drv4_y3 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* output and keeper
Ndrv4_set z4 drv4_sp vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndrv4_reset z4 drv4_rp vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndrv4_keep_n drv4_zk z4 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_keep_p drv4_zk z4 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_hold_n z4 drv4_zk vss vss nmos_lvt nfin=1 l=40n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrv4_hold_p z4 drv4_zk vdd vdd pmos_lvt nfin=1 l=40n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_drv4_x1 drv4_x1 vss {wire_local_ff*1f}
Cw_drv4_x2 drv4_x2 vss {wire_local_ff*1f}
Cw_drv4_x3 drv4_x3 vss {wire_local_ff*1f}
Cw_drv4_sp drv4_sp vss {wire_local_ff*1f}
Cw_drv4_sm drv4_sm vss {wire_local_ff*1f}
Cw_drv4_y0 drv4_y0 vss {wire_local_ff*1f}
Cw_drv4_y1 drv4_y1 vss {wire_local_ff*1f}
Cw_drv4_y2 drv4_y2 vss {wire_local_ff*1f}
Cw_drv4_y3 drv4_y3 vss {wire_local_ff*1f}
Cw_drv4_rm drv4_rm vss {wire_local_ff*1f}
Cw_drv4_rp drv4_rp vss {wire_local_ff*1f}
Cw_drv4_zk drv4_zk vss {wire_local_ff*1f}
Cw_z4 z4 vss {wire_local_ff*1f}
* input stage of a root buffer
Nroot4_n root4 z4 vss vss nmos_lvt nfin=12 l=20n asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Nroot4_p root4 z4 vdd vdd pmos_lvt nfin=12 l=20n asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Cw_root4 root4 vss {wire_local_ff*1f}

.ends delay_line
