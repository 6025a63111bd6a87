.subckt dac vdd vss vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 l0 l1 l2 l3 l4 h0 h1 vring

* base, about 2860 lsb, unswitched to keep the full headroom
* k=10 rather than 60, because at k=60 its 22 pf on vbp took 60 ns to settle after a band change
Nbase vring vbp vdd vdd pmos_lvt nfin=1990 l=200n asej=1.4507e-12 adej=1.4507e-12 psej=1.0751e-04 pdej=1.0751e-04

* msb units, 32 lsb as a k=60 stack for a 4.5 sigma msb step, steered like the lsbs
Nunit_t0 cell_t0 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t1 cell_t1 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t2 cell_t2 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t3 cell_t3 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t4 cell_t4 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t5 cell_t5 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t6 cell_t6 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t7 cell_t7 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t8 cell_t8 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t9 cell_t9 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t10 cell_t10 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t11 cell_t11 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t12 cell_t12 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t13 cell_t13 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t14 cell_t14 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t15 cell_t15 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t16 cell_t16 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t17 cell_t17 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t18 cell_t18 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t19 cell_t19 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t20 cell_t20 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t21 cell_t21 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t22 cell_t22 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t23 cell_t23 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t24 cell_t24 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t25 cell_t25 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t26 cell_t26 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t27 cell_t27 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t28 cell_t28 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t29 cell_t29 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nunit_t30 cell_t30 vbp vdd vdd pmos_lvt nfin=128 l=1200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06

* msb switches, one fin per lsb to match the drop of every switched source
Nswitch_t0 vring t0b cell_t0 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t1 vring t1b cell_t1 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t2 vring t2b cell_t2 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t3 vring t3b cell_t3 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t4 vring t4b cell_t4 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t5 vring t5b cell_t5 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t6 vring t6b cell_t6 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t7 vring t7b cell_t7 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t8 vring t8b cell_t8 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t9 vring t9b cell_t9 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t10 vring t10b cell_t10 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t11 vring t11b cell_t11 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t12 vring t12b cell_t12 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t13 vring t13b cell_t13 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t14 vring t14b cell_t14 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t15 vring t15b cell_t15 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t16 vring t16b cell_t16 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t17 vring t17b cell_t17 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t18 vring t18b cell_t18 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t19 vring t19b cell_t19 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t20 vring t20b cell_t20 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t21 vring t21b cell_t21 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t22 vring t22b cell_t22 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t23 vring t23b cell_t23 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t24 vring t24b cell_t24 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t25 vring t25b cell_t25 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t26 vring t26b cell_t26 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t27 vring t27b cell_t27 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t28 vring t28b cell_t28 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t29 vring t29b cell_t29 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch_t30 vring t30b cell_t30 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06

* msb dumps, steer an off unit to vss so its stack stays in saturation
* a unit left open dropped into triode and kicked vbp by 17 lsb for 25 ns on every switch
Ndump_t0 vss t0 cell_t0 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t1 vss t1 cell_t1 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t2 vss t2 cell_t2 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t3 vss t3 cell_t3 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t4 vss t4 cell_t4 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t5 vss t5 cell_t5 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t6 vss t6 cell_t6 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t7 vss t7 cell_t7 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t8 vss t8 cell_t8 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t9 vss t9 cell_t9 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t10 vss t10 cell_t10 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t11 vss t11 cell_t11 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t12 vss t12 cell_t12 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t13 vss t13 cell_t13 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t14 vss t14 cell_t14 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t15 vss t15 cell_t15 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t16 vss t16 cell_t16 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t17 vss t17 cell_t17 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t18 vss t18 cell_t18 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t19 vss t19 cell_t19 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t20 vss t20 cell_t20 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t21 vss t21 cell_t21 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t22 vss t22 cell_t22 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t23 vss t23 cell_t23 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t24 vss t24 cell_t24 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t25 vss t25 cell_t25 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t26 vss t26 cell_t26 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t27 vss t27 cell_t27 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t28 vss t28 cell_t28 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t29 vss t29 cell_t29 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Ndump_t30 vss t30 cell_t30 vdd pmos_lvt nfin=32 l=20n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06

* msb drivers, minimum inverters for a few fF of switch gate
Ndriven_t0 t0b t0 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t0 t0b t0 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t1 t1b t1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t1 t1b t1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t2 t2b t2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t2 t2b t2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t3 t3b t3 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t3 t3b t3 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t4 t4b t4 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t4 t4b t4 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t5 t5b t5 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t5 t5b t5 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t6 t6b t6 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t6 t6b t6 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t7 t7b t7 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t7 t7b t7 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t8 t8b t8 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t8 t8b t8 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t9 t9b t9 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t9 t9b t9 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t10 t10b t10 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t10 t10b t10 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t11 t11b t11 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t11 t11b t11 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t12 t12b t12 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t12 t12b t12 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t13 t13b t13 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t13 t13b t13 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t14 t14b t14 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t14 t14b t14 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t15 t15b t15 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t15 t15b t15 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t16 t16b t16 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t16 t16b t16 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t17 t17b t17 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t17 t17b t17 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t18 t18b t18 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t18 t18b t18 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t19 t19b t19 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t19 t19b t19 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t20 t20b t20 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t20 t20b t20 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t21 t21b t21 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t21 t21b t21 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t22 t22b t22 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t22 t22b t22 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t23 t23b t23 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t23 t23b t23 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t24 t24b t24 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t24 t24b t24 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t25 t25b t25 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t25 t25b t25 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t26 t26b t26 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t26 t26b t26 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t27 t27b t27 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t27 t27b t27 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t28 t28b t28 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t28 t28b t28 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t29 t29b t29 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t29 t29b t29 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_t30 t30b t30 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_t30 t30b t30 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* steered sources dump to vss because they carry at most 63 lsb,
* and a dump node held at vring would need its own amplifier

* 1 lsb as a k=60 stack, one switch fin per lsb, minimum drivers
Nsource_l0 cell_l0 vbp vdd vdd pmos_lvt nfin=4 l=1200n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nsteer_l0 vring l0b cell_l0 vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndump_l0 vss l0d cell_l0 vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndriven_l0 l0b l0 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_l0 l0b l0 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndumpn_l0 l0d l0b vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndumpp_l0 l0d l0b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* 2 lsb as a k=60 stack, one switch fin per lsb, minimum drivers
Nsource_l1 cell_l1 vbp vdd vdd pmos_lvt nfin=8 l=1200n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nsteer_l1 vring l1b cell_l1 vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndump_l1 vss l1d cell_l1 vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndriven_l1 l1b l1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_l1 l1b l1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndumpn_l1 l1d l1b vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndumpp_l1 l1d l1b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* 4 lsb as a k=60 stack, one switch fin per lsb, minimum drivers
Nsource_l2 cell_l2 vbp vdd vdd pmos_lvt nfin=16 l=1200n asej=1.1664e-14 adej=1.1664e-14 psej=9.18e-07 pdej=9.18e-07
Nsteer_l2 vring l2b cell_l2 vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndump_l2 vss l2d cell_l2 vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndriven_l2 l2b l2 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_l2 l2b l2 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndumpn_l2 l2d l2b vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndumpp_l2 l2d l2b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* 8 lsb as a k=60 stack, one switch fin per lsb, minimum drivers
Nsource_l3 cell_l3 vbp vdd vdd pmos_lvt nfin=32 l=1200n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nsteer_l3 vring l3b cell_l3 vdd pmos_lvt nfin=8 l=20n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Ndump_l3 vss l3d cell_l3 vdd pmos_lvt nfin=8 l=20n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Ndriven_l3 l3b l3 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_l3 l3b l3 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndumpn_l3 l3d l3b vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndumpp_l3 l3d l3b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* 16 lsb as a k=60 stack, one switch fin per lsb, minimum drivers
Nsource_l4 cell_l4 vbp vdd vdd pmos_lvt nfin=64 l=1200n asej=4.6656e-14 adej=4.6656e-14 psej=3.51e-06 pdej=3.51e-06
Nsteer_l4 vring l4b cell_l4 vdd pmos_lvt nfin=16 l=20n asej=1.1664e-14 adej=1.1664e-14 psej=9.18e-07 pdej=9.18e-07
Ndump_l4 vss l4d cell_l4 vdd pmos_lvt nfin=16 l=20n asej=1.1664e-14 adej=1.1664e-14 psej=9.18e-07 pdej=9.18e-07
Ndriven_l4 l4b l4 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_l4 l4b l4 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndumpn_l4 l4d l4b vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndumpp_l4 l4d l4b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* half msb, 16 lsb as a k=60 stack, one switch fin per lsb, minimum drivers
Nsource_h0 cell_h0 vbp vdd vdd pmos_lvt nfin=64 l=1200n asej=4.6656e-14 adej=4.6656e-14 psej=3.51e-06 pdej=3.51e-06
Nsteer_h0 vring h0b cell_h0 vdd pmos_lvt nfin=16 l=20n asej=1.1664e-14 adej=1.1664e-14 psej=9.18e-07 pdej=9.18e-07
Ndump_h0 vss h0d cell_h0 vdd pmos_lvt nfin=16 l=20n asej=1.1664e-14 adej=1.1664e-14 psej=9.18e-07 pdej=9.18e-07
Ndriven_h0 h0b h0 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_h0 h0b h0 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndumpn_h0 h0d h0b vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndumpp_h0 h0d h0b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* half msb, 16 lsb as a k=60 stack, one switch fin per lsb, minimum drivers
Nsource_h1 cell_h1 vbp vdd vdd pmos_lvt nfin=64 l=1200n asej=4.6656e-14 adej=4.6656e-14 psej=3.51e-06 pdej=3.51e-06
Nsteer_h1 vring h1b cell_h1 vdd pmos_lvt nfin=16 l=20n asej=1.1664e-14 adej=1.1664e-14 psej=9.18e-07 pdej=9.18e-07
Ndump_h1 vss h1d cell_h1 vdd pmos_lvt nfin=16 l=20n asej=1.1664e-14 adej=1.1664e-14 psej=9.18e-07 pdej=9.18e-07
Ndriven_h1 h1b h1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndrivep_h1 h1b h1 vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndumpn_h1 h1d h1b vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndumpp_h1 h1d h1b vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* wire loads
Cw_cell_t0 cell_t0 vss {wire_local_ff*1f}
Cw_cell_t1 cell_t1 vss {wire_local_ff*1f}
Cw_cell_t2 cell_t2 vss {wire_local_ff*1f}
Cw_cell_t3 cell_t3 vss {wire_local_ff*1f}
Cw_cell_t4 cell_t4 vss {wire_local_ff*1f}
Cw_cell_t5 cell_t5 vss {wire_local_ff*1f}
Cw_cell_t6 cell_t6 vss {wire_local_ff*1f}
Cw_cell_t7 cell_t7 vss {wire_local_ff*1f}
Cw_cell_t8 cell_t8 vss {wire_local_ff*1f}
Cw_cell_t9 cell_t9 vss {wire_local_ff*1f}
Cw_cell_t10 cell_t10 vss {wire_local_ff*1f}
Cw_cell_t11 cell_t11 vss {wire_local_ff*1f}
Cw_cell_t12 cell_t12 vss {wire_local_ff*1f}
Cw_cell_t13 cell_t13 vss {wire_local_ff*1f}
Cw_cell_t14 cell_t14 vss {wire_local_ff*1f}
Cw_cell_t15 cell_t15 vss {wire_local_ff*1f}
Cw_cell_t16 cell_t16 vss {wire_local_ff*1f}
Cw_cell_t17 cell_t17 vss {wire_local_ff*1f}
Cw_cell_t18 cell_t18 vss {wire_local_ff*1f}
Cw_cell_t19 cell_t19 vss {wire_local_ff*1f}
Cw_cell_t20 cell_t20 vss {wire_local_ff*1f}
Cw_cell_t21 cell_t21 vss {wire_local_ff*1f}
Cw_cell_t22 cell_t22 vss {wire_local_ff*1f}
Cw_cell_t23 cell_t23 vss {wire_local_ff*1f}
Cw_cell_t24 cell_t24 vss {wire_local_ff*1f}
Cw_cell_t25 cell_t25 vss {wire_local_ff*1f}
Cw_cell_t26 cell_t26 vss {wire_local_ff*1f}
Cw_cell_t27 cell_t27 vss {wire_local_ff*1f}
Cw_cell_t28 cell_t28 vss {wire_local_ff*1f}
Cw_cell_t29 cell_t29 vss {wire_local_ff*1f}
Cw_cell_t30 cell_t30 vss {wire_local_ff*1f}
Cw_t0b t0b vss {wire_local_ff*1f}
Cw_t1b t1b vss {wire_local_ff*1f}
Cw_t2b t2b vss {wire_local_ff*1f}
Cw_t3b t3b vss {wire_local_ff*1f}
Cw_t4b t4b vss {wire_local_ff*1f}
Cw_t5b t5b vss {wire_local_ff*1f}
Cw_t6b t6b vss {wire_local_ff*1f}
Cw_t7b t7b vss {wire_local_ff*1f}
Cw_t8b t8b vss {wire_local_ff*1f}
Cw_t9b t9b vss {wire_local_ff*1f}
Cw_t10b t10b vss {wire_local_ff*1f}
Cw_t11b t11b vss {wire_local_ff*1f}
Cw_t12b t12b vss {wire_local_ff*1f}
Cw_t13b t13b vss {wire_local_ff*1f}
Cw_t14b t14b vss {wire_local_ff*1f}
Cw_t15b t15b vss {wire_local_ff*1f}
Cw_t16b t16b vss {wire_local_ff*1f}
Cw_t17b t17b vss {wire_local_ff*1f}
Cw_t18b t18b vss {wire_local_ff*1f}
Cw_t19b t19b vss {wire_local_ff*1f}
Cw_t20b t20b vss {wire_local_ff*1f}
Cw_t21b t21b vss {wire_local_ff*1f}
Cw_t22b t22b vss {wire_local_ff*1f}
Cw_t23b t23b vss {wire_local_ff*1f}
Cw_t24b t24b vss {wire_local_ff*1f}
Cw_t25b t25b vss {wire_local_ff*1f}
Cw_t26b t26b vss {wire_local_ff*1f}
Cw_t27b t27b vss {wire_local_ff*1f}
Cw_t28b t28b vss {wire_local_ff*1f}
Cw_t29b t29b vss {wire_local_ff*1f}
Cw_t30b t30b vss {wire_local_ff*1f}
Cw_cell_l0 cell_l0 vss {wire_local_ff*1f}
Cw_l0b l0b vss {wire_local_ff*1f}
Cw_l0d l0d vss {wire_local_ff*1f}
Cw_cell_l1 cell_l1 vss {wire_local_ff*1f}
Cw_l1b l1b vss {wire_local_ff*1f}
Cw_l1d l1d vss {wire_local_ff*1f}
Cw_cell_l2 cell_l2 vss {wire_local_ff*1f}
Cw_l2b l2b vss {wire_local_ff*1f}
Cw_l2d l2d vss {wire_local_ff*1f}
Cw_cell_l3 cell_l3 vss {wire_local_ff*1f}
Cw_l3b l3b vss {wire_local_ff*1f}
Cw_l3d l3d vss {wire_local_ff*1f}
Cw_cell_l4 cell_l4 vss {wire_local_ff*1f}
Cw_l4b l4b vss {wire_local_ff*1f}
Cw_l4d l4d vss {wire_local_ff*1f}
Cw_cell_h0 cell_h0 vss {wire_local_ff*1f}
Cw_h0b h0b vss {wire_local_ff*1f}
Cw_h0d h0d vss {wire_local_ff*1f}
Cw_cell_h1 cell_h1 vss {wire_local_ff*1f}
Cw_h1b h1b vss {wire_local_ff*1f}
Cw_h1d h1d vss {wire_local_ff*1f}
.ends dac
