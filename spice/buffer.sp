.subckt buffer vdd vss inp inn out outb

* coupling and self bias
* 4 fF passes nearly the whole ring swing to the amplifier gate
Ccp inp a {4f*cap_scale}
Ccn inn b {4f*cap_scale}
* 200k against 4 fF, a 1 ns time constant that still passes 1.6 GHz
Rfp a x1 {200k*res_scale}
Rfn b y1 {200k*res_scale}

* input amplifiers
* two fins each, about 0.5 fF of switching load on the ring
Nampap x1 a vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nampan x1 a vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nampbp y1 b vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nampbn y1 b vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* second stage
* copy of the input amplifier, so its trip point sits at the bias of x1 and y1
Nseconda_p x2 x1 vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nseconda_n x2 x1 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nsecondb_p y2 y1 vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nsecondb_n y2 y1 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* half strength, pulls x2 and y2 into antiphase and yields to the second stage
Ncross2a_p y2 x2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ncross2a_n y2 x2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ncross2b_p x2 y2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ncross2b_n x2 y2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* third stage
* four fins each drive the 17-fin driver at a fan-out near two
Nthirda_p x3 x2 vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nthirda_n x3 x2 vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nthirdb_p y3 y2 vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nthirdb_n y3 y2 vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* quarter strength, aligns the edges of x3 and y3 and yields to the third stage
Ncross3a_p y3 x3 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ncross3a_n y3 x3 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ncross3b_p x3 y3 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ncross3b_n x3 y3 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* output driver
* eight fins drive the root buffer, divider and wire, the ninth pmos fin centres the duty cycle
Ndrive_p out x3 vdd vdd pmos_lvt nfin=9 l=20n asej=6.561e-15 adej=6.561e-15 psej=5.4e-07 pdej=5.4e-07
Ndrive_n out x3 vss vss nmos_lvt nfin=8 l=20n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
* twin of the driver, gives y3 the same load as x3 and drives the line's complement input
Ntwin_p outb y3 vdd vdd pmos_lvt nfin=9 l=20n asej=6.561e-15 adej=6.561e-15 psej=5.4e-07 pdej=5.4e-07
Ntwin_n outb y3 vss vss nmos_lvt nfin=8 l=20n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07

* local wires
Cw_a a vss {wire_local_ff*1f}
Cw_b b vss {wire_local_ff*1f}
Cw_x1 x1 vss {wire_local_ff*1f}
Cw_y1 y1 vss {wire_local_ff*1f}
Cw_x2 x2 vss {wire_local_ff*1f}
Cw_y2 y2 vss {wire_local_ff*1f}
Cw_x3 x3 vss {wire_local_ff*1f}
Cw_y3 y3 vss {wire_local_ff*1f}
.ends buffer
