.subckt bias vdd vss en nbias

* enable
Nenp enb en vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nenn enb en vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* beta multiplier
* reference diode the band legs mirror, 10 uA at tt
Ndiode nbias nbias vss vss nmos_lvt nfin=4 l=40n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* k = 4 against the diode
Nwide pgate nbias src vss nmos_lvt nfin=16 l=40n asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
* sets 10 uA at tt
Rdegen src vss {6.5k*res_scale}
* long pmos mirror for output resistance
Npmirror nbias pgate vdd vdd pmos_lvt nfin=8 l=80n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Npdiode pgate pgate vdd vdd pmos_lvt nfin=8 l=80n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07

* shut-down when en is low
Npoff pgate en vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnoff nbias enb vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* start-up
* weak long load, so sense trips well below the diode's operating voltage
Nsuload sense vss vdd vdd pmos_lvt nfin=1 l=400n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nsusense sense nbias vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nsukick pgate sense kick vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nsuen kick en vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

Cwenb enb vss {wire_local_ff*1f}
Cwpgate pgate vss {wire_local_ff*1f}
Cwsrc src vss {wire_local_ff*1f}
Cwsense sense vss {wire_local_ff*1f}
Cwkick kick vss {wire_local_ff*1f}
.ends bias
