.subckt band vdd vss nbias g1 g2 g3 g4 g5 g6 g7 vbp

* pmos diode
* same k=60 stack as the dac sources, 1200 lsb of 4 fins, so 0.58 ua an lsb at band 4
* diode and legs are twice the first cut, which halves the mirror ratio into the dac and the band's noise
* power at vring. it drives vbp directly, because a 200 ohm filter resistor gave a third of that noise
* and a larger one carries the dac's 30 to 110 na of gate leakage
Ndiode vbp vbp vdd vdd pmos_lvt nfin=4800 l=1200n asej=3.4992e-12 adej=3.4992e-12 psej=2.59254e-04 pdej=2.59254e-04
Cw_diode vbp vss {wire_local_ff*1f}

* mirror legs
* each leg is a pair on nbias with the upper device four times wider, which halves the loss of leg
* current as vbp falls toward 0.16 v at ss band 7. the rest of that loss is taken up in the fin
* counts and in the upper devices of legs 3 and 7, fitted to simulated currents at tt, ss and ff.

* band 0 base, 176 fins, switch held on to match the drop of the other legs
Nswitch0 vbp vdd leg0 vss nmos_lvt nfin=704 l=20n asej=5.13216e-13 adej=5.13216e-13 psej=3.807e-05 pdej=3.807e-05
Nupper0 leg0 nbias stack0 vss nmos_lvt nfin=704 l=40n asej=5.13216e-13 adej=5.13216e-13 psej=3.807e-05 pdej=3.807e-05
Nlower0 stack0 nbias vss vss nmos_lvt nfin=176 l=40n asej=1.28304e-13 adej=1.28304e-13 psej=9.558e-06 pdej=9.558e-06
Cw_leg0 leg0 vss {wire_local_ff*1f}
Cw_stack0 stack0 vss {wire_local_ff*1f}

* leg 1, 38 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch1 vbp on1 leg1 vss nmos_lvt nfin=152 l=20n asej=1.10808e-13 adej=1.10808e-13 psej=8.262e-06 pdej=8.262e-06
Nupper1 leg1 nbias stack1 vss nmos_lvt nfin=152 l=40n asej=1.10808e-13 adej=1.10808e-13 psej=8.262e-06 pdej=8.262e-06
Nlower1 stack1 nbias vss vss nmos_lvt nfin=38 l=40n asej=2.7702e-14 adej=2.7702e-14 psej=2.106e-06 pdej=2.106e-06
Cw_leg1 leg1 vss {wire_local_ff*1f}
Cw_stack1 stack1 vss {wire_local_ff*1f}

* leg 2, 46 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch2 vbp on2 leg2 vss nmos_lvt nfin=184 l=20n asej=1.34136e-13 adej=1.34136e-13 psej=9.99e-06 pdej=9.99e-06
Nupper2 leg2 nbias stack2 vss nmos_lvt nfin=184 l=40n asej=1.34136e-13 adej=1.34136e-13 psej=9.99e-06 pdej=9.99e-06
Nlower2 stack2 nbias vss vss nmos_lvt nfin=46 l=40n asej=3.3534e-14 adej=3.3534e-14 psej=2.538e-06 pdej=2.538e-06
Cw_leg2 leg2 vss {wire_local_ff*1f}
Cw_stack2 stack2 vss {wire_local_ff*1f}

* leg 3, 54 fins, upper trimmed to 232 fins to center the step over corners, switch at 4x
Nswitch3 vbp on3 leg3 vss nmos_lvt nfin=216 l=20n asej=1.57464e-13 adej=1.57464e-13 psej=1.1718e-05 pdej=1.1718e-05
Nupper3 leg3 nbias stack3 vss nmos_lvt nfin=232 l=40n asej=1.69128e-13 adej=1.69128e-13 psej=1.2582e-05 pdej=1.2582e-05
Nlower3 stack3 nbias vss vss nmos_lvt nfin=54 l=40n asej=3.9366e-14 adej=3.9366e-14 psej=2.97e-06 pdej=2.97e-06
Cw_leg3 leg3 vss {wire_local_ff*1f}
Cw_stack3 stack3 vss {wire_local_ff*1f}

* leg 4, 68 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch4 vbp on4 leg4 vss nmos_lvt nfin=272 l=20n asej=1.98288e-13 adej=1.98288e-13 psej=1.4742e-05 pdej=1.4742e-05
Nupper4 leg4 nbias stack4 vss nmos_lvt nfin=272 l=40n asej=1.98288e-13 adej=1.98288e-13 psej=1.4742e-05 pdej=1.4742e-05
Nlower4 stack4 nbias vss vss nmos_lvt nfin=68 l=40n asej=4.9572e-14 adej=4.9572e-14 psej=3.726e-06 pdej=3.726e-06
Cw_leg4 leg4 vss {wire_local_ff*1f}
Cw_stack4 stack4 vss {wire_local_ff*1f}

* leg 5, 84 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch5 vbp on5 leg5 vss nmos_lvt nfin=336 l=20n asej=2.44944e-13 adej=2.44944e-13 psej=1.8198e-05 pdej=1.8198e-05
Nupper5 leg5 nbias stack5 vss nmos_lvt nfin=336 l=40n asej=2.44944e-13 adej=2.44944e-13 psej=1.8198e-05 pdej=1.8198e-05
Nlower5 stack5 nbias vss vss nmos_lvt nfin=84 l=40n asej=6.1236e-14 adej=6.1236e-14 psej=4.59e-06 pdej=4.59e-06
Cw_leg5 leg5 vss {wire_local_ff*1f}
Cw_stack5 stack5 vss {wire_local_ff*1f}

* leg 6, 102 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch6 vbp on6 leg6 vss nmos_lvt nfin=408 l=20n asej=2.97432e-13 adej=2.97432e-13 psej=2.2086e-05 pdej=2.2086e-05
Nupper6 leg6 nbias stack6 vss nmos_lvt nfin=408 l=40n asej=2.97432e-13 adej=2.97432e-13 psej=2.2086e-05 pdej=2.2086e-05
Nlower6 stack6 nbias vss vss nmos_lvt nfin=102 l=40n asej=7.4358e-14 adej=7.4358e-14 psej=5.562e-06 pdej=5.562e-06
Cw_leg6 leg6 vss {wire_local_ff*1f}
Cw_stack6 stack6 vss {wire_local_ff*1f}

* leg 7, 130 fins, upper trimmed to 504 fins to center the step over corners, switch at 4x
Nswitch7 vbp on7 leg7 vss nmos_lvt nfin=520 l=20n asej=3.7908e-13 adej=3.7908e-13 psej=2.8134e-05 pdej=2.8134e-05
Nupper7 leg7 nbias stack7 vss nmos_lvt nfin=504 l=40n asej=3.67416e-13 adej=3.67416e-13 psej=2.727e-05 pdej=2.727e-05
Nlower7 stack7 nbias vss vss nmos_lvt nfin=130 l=40n asej=9.477e-14 adej=9.477e-14 psej=7.074e-06 pdej=7.074e-06
Cw_leg7 leg7 vss {wire_local_ff*1f}
Cw_stack7 stack7 vss {wire_local_ff*1f}

* switch drivers
* minimum input inverter, 4 fins to drive up to 520 switch fins
Ninputp1 off1 g1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninputn1 off1 g1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep1 on1 off1 vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndriven1 on1 off1 vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cw_off1 off1 vss {wire_local_ff*1f}
Cw_on1 on1 vss {wire_local_ff*1f}

Ninputp2 off2 g2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninputn2 off2 g2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep2 on2 off2 vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndriven2 on2 off2 vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cw_off2 off2 vss {wire_local_ff*1f}
Cw_on2 on2 vss {wire_local_ff*1f}

Ninputp3 off3 g3 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninputn3 off3 g3 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep3 on3 off3 vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndriven3 on3 off3 vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cw_off3 off3 vss {wire_local_ff*1f}
Cw_on3 on3 vss {wire_local_ff*1f}

Ninputp4 off4 g4 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninputn4 off4 g4 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep4 on4 off4 vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndriven4 on4 off4 vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cw_off4 off4 vss {wire_local_ff*1f}
Cw_on4 on4 vss {wire_local_ff*1f}

Ninputp5 off5 g5 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninputn5 off5 g5 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep5 on5 off5 vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndriven5 on5 off5 vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cw_off5 off5 vss {wire_local_ff*1f}
Cw_on5 on5 vss {wire_local_ff*1f}

Ninputp6 off6 g6 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninputn6 off6 g6 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep6 on6 off6 vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndriven6 on6 off6 vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cw_off6 off6 vss {wire_local_ff*1f}
Cw_on6 on6 vss {wire_local_ff*1f}

Ninputp7 off7 g7 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninputn7 off7 g7 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep7 on7 off7 vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndriven7 on7 off7 vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cw_off7 off7 vss {wire_local_ff*1f}
Cw_on7 on7 vss {wire_local_ff*1f}

.ends band
