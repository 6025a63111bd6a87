.subckt ring vring vss p n

* 800 fins give 3.2 GHz at 2.5 mA, l=40n against flicker noise
Npull_down_p1 p1 p vss vss nmos_lvt nfin=800 l=40n asej=5.832e-13 adej=5.832e-13 psej=4.3254e-05 pdej=4.3254e-05
Npull_down_n1 n1 n vss vss nmos_lvt nfin=800 l=40n asej=5.832e-13 adej=5.832e-13 psej=4.3254e-05 pdej=4.3254e-05
Npull_down_p2 p2 p1 vss vss nmos_lvt nfin=800 l=40n asej=5.832e-13 adej=5.832e-13 psej=4.3254e-05 pdej=4.3254e-05
Npull_down_n2 n2 n1 vss vss nmos_lvt nfin=800 l=40n asej=5.832e-13 adej=5.832e-13 psej=4.3254e-05 pdej=4.3254e-05
Npull_down_p p p2 vss vss nmos_lvt nfin=800 l=40n asej=5.832e-13 adej=5.832e-13 psej=4.3254e-05 pdej=4.3254e-05
Npull_down_n n n2 vss vss nmos_lvt nfin=800 l=40n asej=5.832e-13 adej=5.832e-13 psej=4.3254e-05 pdej=4.3254e-05

* 10 % over pull-down, raises the p/n crossing toward vring/2
Npull_up_p1 p1 p vring vring pmos_lvt nfin=880 l=40n asej=6.4152e-13 adej=6.4152e-13 psej=4.7574e-05 pdej=4.7574e-05
Npull_up_n1 n1 n vring vring pmos_lvt nfin=880 l=40n asej=6.4152e-13 adej=6.4152e-13 psej=4.7574e-05 pdej=4.7574e-05
Npull_up_p2 p2 p1 vring vring pmos_lvt nfin=880 l=40n asej=6.4152e-13 adej=6.4152e-13 psej=4.7574e-05 pdej=4.7574e-05
Npull_up_n2 n2 n1 vring vring pmos_lvt nfin=880 l=40n asej=6.4152e-13 adej=6.4152e-13 psej=4.7574e-05 pdej=4.7574e-05
Npull_up_p p p2 vring vring pmos_lvt nfin=880 l=40n asej=6.4152e-13 adej=6.4152e-13 psej=4.7574e-05 pdej=4.7574e-05
Npull_up_n n n2 vring vring pmos_lvt nfin=880 l=40n asej=6.4152e-13 adej=6.4152e-13 psej=4.7574e-05 pdej=4.7574e-05

* 0.9 of the inverter, lifts vring at 3.2 GHz and keeps ss 4.4 GHz below 0.44 V
Nkeep_down_p1 p1 n1 vss vss nmos_lvt nfin=720 l=40n asej=5.2488e-13 adej=5.2488e-13 psej=3.8934e-05 pdej=3.8934e-05
Nkeep_up_p1 p1 n1 vring vring pmos_lvt nfin=792 l=40n asej=5.77368e-13 adej=5.77368e-13 psej=4.2822e-05 pdej=4.2822e-05
Nkeep_down_n1 n1 p1 vss vss nmos_lvt nfin=720 l=40n asej=5.2488e-13 adej=5.2488e-13 psej=3.8934e-05 pdej=3.8934e-05
Nkeep_up_n1 n1 p1 vring vring pmos_lvt nfin=792 l=40n asej=5.77368e-13 adej=5.77368e-13 psej=4.2822e-05 pdej=4.2822e-05
Nkeep_down_p2 p2 n2 vss vss nmos_lvt nfin=720 l=40n asej=5.2488e-13 adej=5.2488e-13 psej=3.8934e-05 pdej=3.8934e-05
Nkeep_up_p2 p2 n2 vring vring pmos_lvt nfin=792 l=40n asej=5.77368e-13 adej=5.77368e-13 psej=4.2822e-05 pdej=4.2822e-05
Nkeep_down_n2 n2 p2 vss vss nmos_lvt nfin=720 l=40n asej=5.2488e-13 adej=5.2488e-13 psej=3.8934e-05 pdej=3.8934e-05
Nkeep_up_n2 n2 p2 vring vring pmos_lvt nfin=792 l=40n asej=5.77368e-13 adej=5.77368e-13 psej=4.2822e-05 pdej=4.2822e-05
Nkeep_down_p p n vss vss nmos_lvt nfin=720 l=40n asej=5.2488e-13 adej=5.2488e-13 psej=3.8934e-05 pdej=3.8934e-05
Nkeep_up_p p n vring vring pmos_lvt nfin=792 l=40n asej=5.77368e-13 adej=5.77368e-13 psej=4.2822e-05 pdej=4.2822e-05
Nkeep_down_n n p vss vss nmos_lvt nfin=720 l=40n asej=5.2488e-13 adej=5.2488e-13 psej=3.8934e-05 pdej=3.8934e-05
Nkeep_up_n n p vring vring pmos_lvt nfin=792 l=40n asej=5.77368e-13 adej=5.77368e-13 psej=4.2822e-05 pdej=4.2822e-05

* local wires
Cw_p1 p1 vss {wire_local_ff*1f}
Cw_n1 n1 vss {wire_local_ff*1f}
Cw_p2 p2 vss {wire_local_ff*1f}
Cw_n2 n2 vss {wire_local_ff*1f}

.ends ring
