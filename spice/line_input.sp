.subckt line_input vdd vss inp inn
* the line's input inverters and their load, as the buffer's out and outb see them
Ninput_t_n pre0t inn vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninput_t_p pre0t inn vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninput_c_n pre0c inp vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninput_c_p pre0c inp vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ninput2_t_n in0t pre0t vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ninput2_t_p in0t pre0t vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ninput2_c_n in0c pre0c vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Ninput2_c_p in0c pre0c vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nenable_t mbt pre0t vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nenable_c mbc pre0c vdd vdd pmos_lvt nfin=6 l=20n asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Cw_pre0t pre0t vss {wire_local_ff*1f}
Cw_pre0c pre0c vss {wire_local_ff*1f}
.ends line_input
