yosys -import

set top $::env(LOGIC_TOP)
set libs [split $::env(LOGIC_LIBS)]
set liberty_args {}
foreach lib $libs { lappend liberty_args -liberty $lib }
set dont_use {}
foreach cell {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*} { lappend dont_use -dont_use $cell }

foreach lib $libs { read_liberty -lib -overwrite -setattr liberty_cell $lib }
read_slang {*}[split $::env(LOGIC_RTL)] --top $top --keep-hierarchy
hierarchy -check -top $top

# the two loop steps stay separate until mapped, or abc folds the late early select back into them
setattr -mod -set keep_hierarchy 1 wootick_loop_step*
synth -top $top -flatten

# ref period in ps for abc
dfflibmap {*}$liberty_args {*}$dont_use
abc -D 2500 {*}$liberty_args {*}$dont_use
setattr -mod -unset keep_hierarchy
flatten
opt_clean -purge

hilomap -singleton -hicell TIEHIx1_ASAP7_75t_L H -locell TIELOx1_ASAP7_75t_L L
insbuf -buf BUFx2_ASAP7_75t_L A Y
opt_clean -purge
check -assert -mapped

tee -o $::env(LOGIC_OUT)/stat.txt stat {*}$liberty_args
write_verilog -noattr -noexpr -nohex -nodec $::env(LOGIC_OUT)/$top.v
