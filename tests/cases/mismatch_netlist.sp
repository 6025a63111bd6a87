* netlist for the mismatch tests
.subckt pair vdd vss in out
Nsmall out in vss vss nmos_lvt nfin=1 l=20n
Nwide out in vdd vdd pmos_lvt nfin=16 l=20n delvtrand=0.5
Nlong mid in vdd vdd pmos_lvt nfin=4
+ l=1200n
Rload mid out {10k*res_scale}
.ends pair
