.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.temp 0
.param vdd=0.735 res_scale=0.85 cap_scale=0.85 wire_local_ff=0.15 wire_block_ff=1.0
