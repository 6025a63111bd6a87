.subckt bias vdd vss en fast nbias nline

* enable and fast complements
Nenp enb en vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nenn enb en vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nfastp fastb fast vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nfastn fastb fast vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* beta multiplier
* five times the first cut's fins and a fifth of its resistor, so 48 ua a branch at tt at the same
* density. it only sets pgate for the output leg, so its impedance no longer slows the filter
Ndiode diode diode vss vss nmos_lvt nfin=20 l=40n asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
* k = 4 against the diode
Nwide pgate diode src vss nmos_lvt nfin=80 l=40n asej=5.832e-14 adej=5.832e-14 psej=4.374e-06 pdej=4.374e-06
Rdegen src vss {1300*res_scale}
* long pmos mirror for output resistance
Npmirror diode pgate vdd vdd pmos_lvt nfin=40 l=80n asej=2.916e-14 adej=2.916e-14 psej=2.214e-06 pdej=2.214e-06
Npdiode pgate pgate vdd vdd pmos_lvt nfin=40 l=80n asej=2.916e-14 adej=2.916e-14 psej=2.214e-06 pdej=2.214e-06

* output leg
* 24 times the core's diode pair at its density and drain voltage, so out sits at the diode's voltage
* with 1.14 ma at tt. four times the first leg, so that out, a plain diode of about 50 ohm, charges the
* fourfold filter capacitor through the bypass as fast as the first leg charged its capacitor
Npout out pgate vdd vdd pmos_lvt nfin=960 l=80n asej=6.9984e-13 adej=6.9984e-13 psej=5.1894e-05 pdej=5.1894e-05
Nout out out vss vss nmos_lvt nfin=480 l=40n asej=3.4992e-13 adej=3.4992e-13 psej=2.5974e-05 pdej=2.5974e-05

* line leg
* a copy of the core's pmos mirror into its own diode before the filter, so the line's current
* tracks the core over process and temperature and no line gate hangs on nbias
Nplineleg nline pgate vdd vdd pmos_lvt nfin=40 l=80n asej=2.916e-14 adej=2.916e-14 psej=2.214e-06 pdej=2.214e-06
Nlinediode nline nline vss vss nmos_lvt nfin=16 l=80n asej=1.1664e-14 adej=1.1664e-14 psej=9.18e-07 pdej=9.18e-07

* shut-down when en is low
Npoff pgate en vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nnoff diode enb vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Noutoff out enb vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07

* start-up
* weak long loads against 8-fin senses, so each sense trips at 52 to 82 % of the operating voltage
* over process, supply, temperature and resistor spread. 4 fins tripped at up to 90 %
Nsuload sense vss vdd vdd pmos_lvt nfin=1 l=400n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nsusense sense diode vss vss nmos_lvt nfin=8 l=20n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nsuoutload outsense vss vdd vdd pmos_lvt nfin=1 l=400n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nsuoutsense outsense out vss vss nmos_lvt nfin=8 l=20n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
* the diode's kick starts the core, also at a restart where the bypass holds out up from a charged
* capacitor. the output's kick then holds pgate low, so the output leg charges the capacitor at several
* times its current until out nears its operating voltage. 8 fins each, as 16 leaked into pgate at 105 c
Nsukick pgate sense kick vss nmos_lvt nfin=8 l=20n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nsuoutkick pgate outsense kick vss nmos_lvt nfin=8 l=20n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nsuen kick en vss vss nmos_lvt nfin=8 l=20n asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07

* nbias filter
* 7.7 khz, 10.6 khz with r and c both at -15 %. once fast is low the band legs' gate leakage, 0.1 to
* 0.55 na at 105 c and most with legs off, crosses r, so r is small enough to hold its drop within 0.1 %
* of the band current in every band. the resistor's noise above the corner goes as 1/(r c^2), so c is
* as large as a fourfold output leg settles in the bias wait, which keeps the chain's noise at 1 mhz
* within a few percent of the 3.3 mohm and 40 pf filter
Rfilter out nbias {130k*res_scale}
Cfilter nbias vss {160p*cap_scale}

* filter bypass while fast is high
* about 95 ohm at ss, four times the first switch for the fourfold capacitor, so with the output leg the
* capacitor settles with a time constant near 20 ns. the pmos is 1.6 times the nmos so that their
* charges nearly cancel when it opens, leaving -0.1 to +0.3 lsb over the corners and crossings
Nbypassn out fast nbias vss nmos_lvt nfin=192 l=20n asej=1.39968e-13 adej=1.39968e-13 psej=1.0422e-05 pdej=1.0422e-05
Nbypassp out fastb nbias vdd pmos_lvt nfin=304 l=20n asej=2.21616e-13 adej=2.21616e-13 psej=1.647e-05 pdej=1.647e-05

Cwenb enb vss {wire_local_ff*1f}
Cwfastb fastb vss {wire_local_ff*1f}
Cwdiode diode vss {wire_local_ff*1f}
Cwpgate pgate vss {wire_local_ff*1f}
Cwsrc src vss {wire_local_ff*1f}
Cwout out vss {wire_local_ff*1f}
Cwsense sense vss {wire_local_ff*1f}
Cwoutsense outsense vss {wire_local_ff*1f}
Cwkick kick vss {wire_local_ff*1f}
Cwnline nline vss {wire_local_ff*1f}
.ends bias
