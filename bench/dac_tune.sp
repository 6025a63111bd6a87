* dac msb switching point, code 39 to 40 to 41, 3.2 GHz band current at tt
.include corner/tt.inc
.include ../spice/dac.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Vring vring 0 0.40

* band stand-in, 32 lsb of current
Ndiode vbp vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Iband vbp 0 19.2u

* code 39, then 40 at 2 ns and 41 at 30 ns
Vt0 t0 0 PWL(0 0 2n 0 2.01n {vdd} 30n {vdd} 30.01n {vdd})
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 0 0
Vt7 t7 0 0
Vt8 t8 0 0
Vt9 t9 0 0
Vt10 t10 0 0
Vt11 t11 0 0
Vt12 t12 0 0
Vt13 t13 0 0
Vt14 t14 0 0
Vt15 t15 0 0
Vt16 t16 0 0
Vt17 t17 0 0
Vt18 t18 0 0
Vt19 t19 0 0
Vt20 t20 0 0
Vt21 t21 0 0
Vt22 t22 0 0
Vt23 t23 0 0
Vt24 t24 0 0
Vt25 t25 0 0
Vt26 t26 0 0
Vt27 t27 0 0
Vt28 t28 0 0
Vt29 t29 0 0
Vt30 t30 0 0
Vl0 l0 0 PWL(0 {vdd} 2n {vdd} 2.01n 0 30n 0 30.01n {vdd})
Vl1 l1 0 PWL(0 {vdd} 2n {vdd} 2.01n 0 30n 0 30.01n 0)
Vl2 l2 0 PWL(0 {vdd} 2n {vdd} 2.01n 0 30n 0 30.01n 0)
Vl3 l3 0 PWL(0 0 2n 0 2.01n {vdd} 30n {vdd} 30.01n {vdd})
Vl4 l4 0 PWL(0 {vdd} 2n {vdd} 2.01n 0 30n 0 30.01n 0)
Vh0 h0 0 {vdd}
Vh1 h1 0 PWL(0 {vdd} 2n {vdd} 2.01n 0 30n 0 30.01n 0)

Xdac vdd vss vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 l0 l1 l2 l3 l4 h0 h1 vring dac

.options method=trap rshunt=1e12
.tran 1p 31n 0 1p

.meas tran i39 avg i(Vring) from=1n to=2n
.meas tran i40_fast avg i(Vring) from=3n to=7n
.meas tran i40 avg i(Vring) from=25n to=30n
.meas tran i40_end avg i(Vring) from=29.5n to=30n
.meas tran i41 avg i(Vring) from=30.5n to=31n
.meas tran i_max max i(Vring) from=2n to=3n
.meas tran i_min min i(Vring) from=2n to=3n
.meas tran q_switch integ i(Vring) from=2n to=3n
.meas tran vbp39 avg v(vbp) from=1n to=2n
.meas tran vbp_min min v(vbp) from=2n to=30n
.meas tran vbp_max max v(vbp) from=2n to=30n
.meas tran vbp40 avg v(vbp) from=25n to=30n

* the lsb is read across 1 ns so that the slow vbp recovery hardly enters
.meas tran lsb param='i41 - i40_end'
.meas tran step_fast_lsb param='(i40_fast - i39) / lsb'
.meas tran step_late_lsb param='(i40 - i39) / lsb'
.meas tran kick_fc param='(q_switch - i40_fast * 1n) * 1e15'

.end
