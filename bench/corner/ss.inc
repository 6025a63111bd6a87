.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.temp 105
.param vdd=0.665 res_scale=1.15 cap_scale=1.15 wire_local_ff=0.15 wire_block_ff=1.0
