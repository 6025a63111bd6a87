.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.70 res_scale=1.0 cap_scale=1.0 wire_local_ff=0.15 wire_block_ff=1.0
