* netlist without transistors
.subckt load a b
Rload a b {1k*res_scale}
Cload a b {1f*cap_scale}
.ends load
