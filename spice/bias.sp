.subckt bias vdd vss en fast nbias

* enable and fast complements
Nenp enb en vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nenn enb en vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nfastp fastb fast vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nfastn fastb fast vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* beta multiplier
* twenty times the first cut's fins and a twentieth of its resistor, so 190 ua a branch at tt at the
* same density and the diode keeps the first cut's voltage. ten times left 2.4 kohm behind the bypass
* and 0.86 us of settling at ss
Ndiode diode diode vss vss nmos_lvt nfin=80 l=40n asej=5.832e-14 adej=5.832e-14 psej=4.374e-06 pdej=4.374e-06
* k = 4 against the diode
Nwide pgate diode src vss nmos_lvt nfin=320 l=40n asej=2.3328e-13 adej=2.3328e-13 psej=1.7334e-05 pdej=1.7334e-05
Rdegen src vss {325*res_scale}
* long pmos mirror for output resistance
Npmirror diode pgate vdd vdd pmos_lvt nfin=160 l=80n asej=1.1664e-13 adej=1.1664e-13 psej=8.694e-06 pdej=8.694e-06
Npdiode pgate pgate vdd vdd pmos_lvt nfin=160 l=80n asej=1.1664e-13 adej=1.1664e-13 psej=8.694e-06 pdej=8.694e-06

* shut-down when en is low
Npoff pgate en vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nnoff diode enb vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07

* start-up
* weak long load, so sense trips well below the diode's operating voltage
Nsuload sense vss vdd vdd pmos_lvt nfin=1 l=400n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nsusense sense diode vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* 8 fins charge the filter capacitor through the bypass at about 130 ua at ss. the first cut's 4 fins
* gave half of that, and 16 settled little faster and leaked into pgate at 105 c
Nsukick pgate sense kick vss nmos_lvt nfin=8 l=20n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nsuen kick en vss vss nmos_lvt nfin=8 l=20n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07

* nbias filter
* 1.2 khz, 1.7 khz with r and c both at -15 %. the resistor's own noise dominates above the corner and
* goes as 1/(r c^2), so c is as large as the settling through the bypass allows and r is large
Rfilter diode nbias {3.3meg*res_scale}
Cfilter nbias vss {40p*cap_scale}

* filter bypass while fast is high
* 700 ohm at ss against the core's 720 ohm, and at most 0.1 lsb of charge injected when it opens
Nbypassn diode fast nbias vss nmos_lvt nfin=16 l=20n asej=1.1664e-14 adej=1.1664e-14 psej=9.18e-07 pdej=9.18e-07
Nbypassp diode fastb nbias vdd pmos_lvt nfin=16 l=20n asej=1.1664e-14 adej=1.1664e-14 psej=9.18e-07 pdej=9.18e-07

Cwenb enb vss {wire_local_ff*1f}
Cwfastb fastb vss {wire_local_ff*1f}
Cwdiode diode vss {wire_local_ff*1f}
Cwpgate pgate vss {wire_local_ff*1f}
Cwsrc src vss {wire_local_ff*1f}
Cwsense sense vss {wire_local_ff*1f}
Cwkick kick vss {wire_local_ff*1f}
.ends bias
