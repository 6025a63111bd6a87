.subckt line_dac vdd vss nline r0 r1 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vline

* range reference
* legs of the bias's nline diode geometry give 8, 13 and 22 parts for r1 r0 = 00, 01 and 10. the
* steps are wider than the ratio of the periods because the cells' fixed delay does not scale
Nrange_a pref nline vss vss nmos_lvt nfin=8 l=80n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nrange_b rb nline vss vss nmos_lvt nfin=5 l=80n asej=3.645e-15 adej=3.645e-15 psej=3.24e-07 pdej=3.24e-07
Nrange_bsw pref r0 rb vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nrange_c rc nline vss vss nmos_lvt nfin=14 l=80n asej=1.0206e-14 adej=1.0206e-14 psej=8.1e-07 pdej=8.1e-07
Nrange_csw pref r1 rc vss nmos_lvt nfin=8 l=20n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nref_p pref pref vdd vdd pmos_lvt nfin=8 l=80n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nref_mirror nref pref vdd vdd pmos_lvt nfin=8 l=80n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
* unit geometry, so one unit fin carries about 27 na at 2.4 ghz and tt
Nref_n nref nref vss vss nmos_lvt nfin=865 l=200n asej=6.30585e-13 adej=6.30585e-13 psej=4.6764e-05 pdej=4.6764e-05
Cw_pref pref vss {wire_local_ff*1f}
Cw_rb rb vss {wire_local_ff*1f}
Cw_rc rc vss {wire_local_ff*1f}
Cw_nref nref vss {wire_local_ff*1f}

* line diode
* two starved pull-ups of the line in parallel behind a switch like theirs, so vline sets
* half the dac current in every starved ramp at every corner
Ndiode_sw dm vss vdd vdd pmos_lvt nfin=12 l=20n asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Ndiode vline vline dm vdd pmos_lvt nfin=48 l=100n asej=3.4992e-14 adej=3.4992e-14 psej=2.646e-06 pdej=2.646e-06
Cw_dm dm vss {wire_local_ff*1f}

* base
* 500 lsb keep the fine code within about 2.5:1 of current and one lsb below 1/500 of it
Nbase ub nref vss vss nmos_lvt nfin=500 l=200n asej=3.645e-13 adej=3.645e-13 psej=2.7054e-05 pdej=2.7054e-05
* always on, with the drop of the bit switches
Nbase_sw vline vdd ub vss nmos_lvt nfin=15 l=20n asej=1.0935e-14 adej=1.0935e-14 psej=8.64e-07 pdej=8.64e-07
Cw_ub ub vss {wire_local_ff*1f}

* binary bits
* one unit fin per lsb and one switch fin per 32 lsb, so every unit sees the same drain voltage
Nunit0 u0 nref vss vss nmos_lvt nfin=1 l=200n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nswitch0 vline c0 u0 vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_u0 u0 vss {wire_local_ff*1f}
Nunit1 u1 nref vss vss nmos_lvt nfin=2 l=200n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nswitch1 vline c1 u1 vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_u1 u1 vss {wire_local_ff*1f}
Nunit2 u2 nref vss vss nmos_lvt nfin=4 l=200n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nswitch2 vline c2 u2 vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_u2 u2 vss {wire_local_ff*1f}
Nunit3 u3 nref vss vss nmos_lvt nfin=8 l=200n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nswitch3 vline c3 u3 vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_u3 u3 vss {wire_local_ff*1f}
Nunit4 u4 nref vss vss nmos_lvt nfin=16 l=200n asej=1.1664e-14 adej=1.1664e-14 psej=9.18e-07 pdej=9.18e-07
Nswitch4 vline c4 u4 vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_u4 u4 vss {wire_local_ff*1f}
Nunit5 u5 nref vss vss nmos_lvt nfin=32 l=200n asej=2.3328e-14 adej=2.3328e-14 psej=1.782e-06 pdej=1.782e-06
Nswitch5 vline c5 u5 vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Cw_u5 u5 vss {wire_local_ff*1f}
Nunit6 u6 nref vss vss nmos_lvt nfin=64 l=200n asej=4.6656e-14 adej=4.6656e-14 psej=3.51e-06 pdej=3.51e-06
Nswitch6 vline c6 u6 vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cw_u6 u6 vss {wire_local_ff*1f}
Nunit7 u7 nref vss vss nmos_lvt nfin=128 l=200n asej=9.3312e-14 adej=9.3312e-14 psej=6.966e-06 pdej=6.966e-06
Nswitch7 vline c7 u7 vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cw_u7 u7 vss {wire_local_ff*1f}
Nunit8 u8 nref vss vss nmos_lvt nfin=256 l=200n asej=1.86624e-13 adej=1.86624e-13 psej=1.3878e-05 pdej=1.3878e-05
Nswitch8 vline c8 u8 vss nmos_lvt nfin=8 l=20n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Cw_u8 u8 vss {wire_local_ff*1f}
Nunit9 u9 nref vss vss nmos_lvt nfin=512 l=200n asej=3.73248e-13 adej=3.73248e-13 psej=2.7702e-05 pdej=2.7702e-05
Nswitch9 vline c9 u9 vss nmos_lvt nfin=16 l=20n asej=1.1664e-14 adej=1.1664e-14 psej=9.18e-07 pdej=9.18e-07
Cw_u9 u9 vss {wire_local_ff*1f}
Cw_vline vline vss {wire_local_ff*1f}
.ends line_dac
