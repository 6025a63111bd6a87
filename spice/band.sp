.subckt band vdd vss nbias g1 g2 g3 g4 g5 g6 g7 vbp

* pmos diode
* same k=60 stack as the dac sources, 600 lsb of 4 fins, so 0.58 ua an lsb at band 4
Ndiode diode diode vdd vdd pmos_lvt nfin=2400 l=1200n asej=1.7496e-12 adej=1.7496e-12 psej=1.29654e-04 pdej=1.29654e-04
Cw_diode diode vss {wire_local_ff*1f}

* vbp filter
* settles to 1 % in 17 ns at ss band 0 with 4 pf of dac gates
Rfilter diode vbp {200*res_scale}
Cfilter vbp vdd {0.5p*cap_scale}

* mirror legs
* each leg is a pair on nbias with the upper device four times wider, which halves the loss of leg
* current as vbp falls toward 0.16 v at ss band 7. the rest of that loss is taken up in the fin
* counts and in the upper devices of legs 3 and 7, fitted to simulated currents at tt, ss and ff.

* band 0 base, 88 fins, switch held on to match the drop of the other legs
Nswitch0 diode vdd leg0 vss nmos_lvt nfin=352 l=20n asej=2.56608e-13 adej=2.56608e-13 psej=1.9062e-05 pdej=1.9062e-05
Nupper0 leg0 nbias stack0 vss nmos_lvt nfin=352 l=40n asej=2.56608e-13 adej=2.56608e-13 psej=1.9062e-05 pdej=1.9062e-05
Nlower0 stack0 nbias vss vss nmos_lvt nfin=88 l=40n asej=6.4152e-14 adej=6.4152e-14 psej=4.806e-06 pdej=4.806e-06
Cw_leg0 leg0 vss {wire_local_ff*1f}
Cw_stack0 stack0 vss {wire_local_ff*1f}

* leg 1, 19 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch1 diode on1 leg1 vss nmos_lvt nfin=76 l=20n asej=5.5404e-14 adej=5.5404e-14 psej=4.158e-06 pdej=4.158e-06
Nupper1 leg1 nbias stack1 vss nmos_lvt nfin=76 l=40n asej=5.5404e-14 adej=5.5404e-14 psej=4.158e-06 pdej=4.158e-06
Nlower1 stack1 nbias vss vss nmos_lvt nfin=19 l=40n asej=1.3851e-14 adej=1.3851e-14 psej=1.08e-06 pdej=1.08e-06
Cw_leg1 leg1 vss {wire_local_ff*1f}
Cw_stack1 stack1 vss {wire_local_ff*1f}

* leg 2, 23 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch2 diode on2 leg2 vss nmos_lvt nfin=92 l=20n asej=6.7068e-14 adej=6.7068e-14 psej=5.022e-06 pdej=5.022e-06
Nupper2 leg2 nbias stack2 vss nmos_lvt nfin=92 l=40n asej=6.7068e-14 adej=6.7068e-14 psej=5.022e-06 pdej=5.022e-06
Nlower2 stack2 nbias vss vss nmos_lvt nfin=23 l=40n asej=1.6767e-14 adej=1.6767e-14 psej=1.296e-06 pdej=1.296e-06
Cw_leg2 leg2 vss {wire_local_ff*1f}
Cw_stack2 stack2 vss {wire_local_ff*1f}

* leg 3, 27 fins, upper trimmed to 116 fins to center the step over corners, switch at 4x
Nswitch3 diode on3 leg3 vss nmos_lvt nfin=108 l=20n asej=7.8732e-14 adej=7.8732e-14 psej=5.886e-06 pdej=5.886e-06
Nupper3 leg3 nbias stack3 vss nmos_lvt nfin=116 l=40n asej=8.4564e-14 adej=8.4564e-14 psej=6.318e-06 pdej=6.318e-06
Nlower3 stack3 nbias vss vss nmos_lvt nfin=27 l=40n asej=1.9683e-14 adej=1.9683e-14 psej=1.512e-06 pdej=1.512e-06
Cw_leg3 leg3 vss {wire_local_ff*1f}
Cw_stack3 stack3 vss {wire_local_ff*1f}

* leg 4, 34 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch4 diode on4 leg4 vss nmos_lvt nfin=136 l=20n asej=9.9144e-14 adej=9.9144e-14 psej=7.398e-06 pdej=7.398e-06
Nupper4 leg4 nbias stack4 vss nmos_lvt nfin=136 l=40n asej=9.9144e-14 adej=9.9144e-14 psej=7.398e-06 pdej=7.398e-06
Nlower4 stack4 nbias vss vss nmos_lvt nfin=34 l=40n asej=2.4786e-14 adej=2.4786e-14 psej=1.89e-06 pdej=1.89e-06
Cw_leg4 leg4 vss {wire_local_ff*1f}
Cw_stack4 stack4 vss {wire_local_ff*1f}

* leg 5, 42 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch5 diode on5 leg5 vss nmos_lvt nfin=168 l=20n asej=1.22472e-13 adej=1.22472e-13 psej=9.126e-06 pdej=9.126e-06
Nupper5 leg5 nbias stack5 vss nmos_lvt nfin=168 l=40n asej=1.22472e-13 adej=1.22472e-13 psej=9.126e-06 pdej=9.126e-06
Nlower5 stack5 nbias vss vss nmos_lvt nfin=42 l=40n asej=3.0618e-14 adej=3.0618e-14 psej=2.322e-06 pdej=2.322e-06
Cw_leg5 leg5 vss {wire_local_ff*1f}
Cw_stack5 stack5 vss {wire_local_ff*1f}

* leg 6, 51 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch6 diode on6 leg6 vss nmos_lvt nfin=204 l=20n asej=1.48716e-13 adej=1.48716e-13 psej=1.107e-05 pdej=1.107e-05
Nupper6 leg6 nbias stack6 vss nmos_lvt nfin=204 l=40n asej=1.48716e-13 adej=1.48716e-13 psej=1.107e-05 pdej=1.107e-05
Nlower6 stack6 nbias vss vss nmos_lvt nfin=51 l=40n asej=3.7179e-14 adej=3.7179e-14 psej=2.808e-06 pdej=2.808e-06
Cw_leg6 leg6 vss {wire_local_ff*1f}
Cw_stack6 stack6 vss {wire_local_ff*1f}

* leg 7, 65 fins, upper trimmed to 252 fins to center the step over corners, switch at 4x
Nswitch7 diode on7 leg7 vss nmos_lvt nfin=260 l=20n asej=1.8954e-13 adej=1.8954e-13 psej=1.4094e-05 pdej=1.4094e-05
Nupper7 leg7 nbias stack7 vss nmos_lvt nfin=252 l=40n asej=1.83708e-13 adej=1.83708e-13 psej=1.3662e-05 pdej=1.3662e-05
Nlower7 stack7 nbias vss vss nmos_lvt nfin=65 l=40n asej=4.7385e-14 adej=4.7385e-14 psej=3.564e-06 pdej=3.564e-06
Cw_leg7 leg7 vss {wire_local_ff*1f}
Cw_stack7 stack7 vss {wire_local_ff*1f}

* switch drivers
* minimum input inverter, 2 fins to drive up to 260 switch fins
Ninputp1 off1 g1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninputn1 off1 g1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep1 on1 off1 vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndriven1 on1 off1 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_off1 off1 vss {wire_local_ff*1f}
Cw_on1 on1 vss {wire_local_ff*1f}

Ninputp2 off2 g2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninputn2 off2 g2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep2 on2 off2 vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndriven2 on2 off2 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_off2 off2 vss {wire_local_ff*1f}
Cw_on2 on2 vss {wire_local_ff*1f}

Ninputp3 off3 g3 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninputn3 off3 g3 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep3 on3 off3 vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndriven3 on3 off3 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_off3 off3 vss {wire_local_ff*1f}
Cw_on3 on3 vss {wire_local_ff*1f}

Ninputp4 off4 g4 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninputn4 off4 g4 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep4 on4 off4 vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndriven4 on4 off4 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_off4 off4 vss {wire_local_ff*1f}
Cw_on4 on4 vss {wire_local_ff*1f}

Ninputp5 off5 g5 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninputn5 off5 g5 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep5 on5 off5 vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndriven5 on5 off5 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_off5 off5 vss {wire_local_ff*1f}
Cw_on5 on5 vss {wire_local_ff*1f}

Ninputp6 off6 g6 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninputn6 off6 g6 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep6 on6 off6 vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndriven6 on6 off6 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_off6 off6 vss {wire_local_ff*1f}
Cw_on6 on6 vss {wire_local_ff*1f}

Ninputp7 off7 g7 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninputn7 off7 g7 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep7 on7 off7 vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndriven7 on7 off7 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_off7 off7 vss {wire_local_ff*1f}
Cw_on7 on7 vss {wire_local_ff*1f}

.ends band
