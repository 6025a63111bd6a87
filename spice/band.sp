.subckt band vdd vss nbias g1 g2 g3 g4 g5 g6 g7 vbp

* pmos diode
* same k=60 stack as the dac sources, 1200 lsb of 4 fins, so 0.69 ua an lsb at band 4 at tt
* diode and legs are twice the first cut, which halves the mirror ratio into the dac and the band's noise
* power at vring. it drives vbp directly, because a 200 ohm filter resistor gave a third of that noise
* and a larger one carries the dac's 30 to 110 na of gate leakage
Ndiode vbp vbp vdd vdd pmos_lvt nfin=4800 l=1200n asej=3.4992e-12 adej=3.4992e-12 psej=2.59254e-04 pdej=2.59254e-04
Cw_diode vbp vss {wire_local_ff*1f}

* mirror legs
* each leg is a pair on nbias with the upper device four times wider, which halves the loss of leg
* current as vbp falls toward 0.16 v at ss band 7.
* fin counts are fitted to ring frequencies at tt, ss and ff. at ff, the widest corner, the steps taper
* from 16.4 % to 15.2 % at band 7, because the fine range shrinks up the bands and adjacent bands must
* still overlap by 3 % either side of their centre. at ss the top steps fall to about 11 %, where the
* ring and dac run short of headroom, and that only widens the overlap.

* band 0 base, 209 fins, so band 7's top cold with high resistors and band 0's bottom hot with low
* resistors clear 4.0 and 2.4 ghz by about the same margin at ff. switch held on to match the other legs
Nswitch0 vbp vdd leg0 vss nmos_lvt nfin=836 l=20n asej=6.09444e-13 adej=6.09444e-13 psej=4.5198e-05 pdej=4.5198e-05
Nupper0 leg0 nbias stack0 vss nmos_lvt nfin=836 l=40n asej=6.09444e-13 adej=6.09444e-13 psej=4.5198e-05 pdej=4.5198e-05
Nlower0 stack0 nbias vss vss nmos_lvt nfin=209 l=40n asej=1.52361e-13 adej=1.52361e-13 psej=1.134e-05 pdej=1.134e-05
Cw_leg0 leg0 vss {wire_local_ff*1f}
Cw_stack0 stack0 vss {wire_local_ff*1f}

* leg 1, 47 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch1 vbp on1 leg1 vss nmos_lvt nfin=188 l=20n asej=1.37052e-13 adej=1.37052e-13 psej=1.0206e-05 pdej=1.0206e-05
Nupper1 leg1 nbias stack1 vss nmos_lvt nfin=188 l=40n asej=1.37052e-13 adej=1.37052e-13 psej=1.0206e-05 pdej=1.0206e-05
Nlower1 stack1 nbias vss vss nmos_lvt nfin=47 l=40n asej=3.4263e-14 adej=3.4263e-14 psej=2.592e-06 pdej=2.592e-06
Cw_leg1 leg1 vss {wire_local_ff*1f}
Cw_stack1 stack1 vss {wire_local_ff*1f}

* leg 2, 59 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch2 vbp on2 leg2 vss nmos_lvt nfin=236 l=20n asej=1.72044e-13 adej=1.72044e-13 psej=1.2798e-05 pdej=1.2798e-05
Nupper2 leg2 nbias stack2 vss nmos_lvt nfin=236 l=40n asej=1.72044e-13 adej=1.72044e-13 psej=1.2798e-05 pdej=1.2798e-05
Nlower2 stack2 nbias vss vss nmos_lvt nfin=59 l=40n asej=4.3011e-14 adej=4.3011e-14 psej=3.24e-06 pdej=3.24e-06
Cw_leg2 leg2 vss {wire_local_ff*1f}
Cw_stack2 stack2 vss {wire_local_ff*1f}

* leg 3, 74 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch3 vbp on3 leg3 vss nmos_lvt nfin=296 l=20n asej=2.15784e-13 adej=2.15784e-13 psej=1.6038e-05 pdej=1.6038e-05
Nupper3 leg3 nbias stack3 vss nmos_lvt nfin=296 l=40n asej=2.15784e-13 adej=2.15784e-13 psej=1.6038e-05 pdej=1.6038e-05
Nlower3 stack3 nbias vss vss nmos_lvt nfin=74 l=40n asej=5.3946e-14 adej=5.3946e-14 psej=4.05e-06 pdej=4.05e-06
Cw_leg3 leg3 vss {wire_local_ff*1f}
Cw_stack3 stack3 vss {wire_local_ff*1f}

* leg 4, 95 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch4 vbp on4 leg4 vss nmos_lvt nfin=380 l=20n asej=2.7702e-13 adej=2.7702e-13 psej=2.0574e-05 pdej=2.0574e-05
Nupper4 leg4 nbias stack4 vss nmos_lvt nfin=380 l=40n asej=2.7702e-13 adej=2.7702e-13 psej=2.0574e-05 pdej=2.0574e-05
Nlower4 stack4 nbias vss vss nmos_lvt nfin=95 l=40n asej=6.9255e-14 adej=6.9255e-14 psej=5.184e-06 pdej=5.184e-06
Cw_leg4 leg4 vss {wire_local_ff*1f}
Cw_stack4 stack4 vss {wire_local_ff*1f}

* leg 5, 118 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch5 vbp on5 leg5 vss nmos_lvt nfin=472 l=20n asej=3.44088e-13 adej=3.44088e-13 psej=2.5542e-05 pdej=2.5542e-05
Nupper5 leg5 nbias stack5 vss nmos_lvt nfin=472 l=40n asej=3.44088e-13 adej=3.44088e-13 psej=2.5542e-05 pdej=2.5542e-05
Nlower5 stack5 nbias vss vss nmos_lvt nfin=118 l=40n asej=8.6022e-14 adej=8.6022e-14 psej=6.426e-06 pdej=6.426e-06
Cw_leg5 leg5 vss {wire_local_ff*1f}
Cw_stack5 stack5 vss {wire_local_ff*1f}

* leg 6, 145 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch6 vbp on6 leg6 vss nmos_lvt nfin=580 l=20n asej=4.2282e-13 adej=4.2282e-13 psej=3.1374e-05 pdej=3.1374e-05
Nupper6 leg6 nbias stack6 vss nmos_lvt nfin=580 l=40n asej=4.2282e-13 adej=4.2282e-13 psej=3.1374e-05 pdej=3.1374e-05
Nlower6 stack6 nbias vss vss nmos_lvt nfin=145 l=40n asej=1.05705e-13 adej=1.05705e-13 psej=7.884e-06 pdej=7.884e-06
Cw_leg6 leg6 vss {wire_local_ff*1f}
Cw_stack6 stack6 vss {wire_local_ff*1f}

* leg 7, 183 fins, upper and switch at 4x, switch drop 3 to 8 mv
Nswitch7 vbp on7 leg7 vss nmos_lvt nfin=732 l=20n asej=5.33628e-13 adej=5.33628e-13 psej=3.9582e-05 pdej=3.9582e-05
Nupper7 leg7 nbias stack7 vss nmos_lvt nfin=732 l=40n asej=5.33628e-13 adej=5.33628e-13 psej=3.9582e-05 pdej=3.9582e-05
Nlower7 stack7 nbias vss vss nmos_lvt nfin=183 l=40n asej=1.33407e-13 adej=1.33407e-13 psej=9.936e-06 pdej=9.936e-06
Cw_leg7 leg7 vss {wire_local_ff*1f}
Cw_stack7 stack7 vss {wire_local_ff*1f}

* switch drivers
* minimum input inverter, 4 fins to drive up to 732 switch fins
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
