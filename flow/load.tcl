set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/asap7

read_lef $platform/lef/asap7_tech_1x_201209.lef
read_lef $platform/lef/asap7sc7p5t_28_L_1x_220121a.lef
foreach lib [regexp -all -inline {\S+} $::env(FLOW_LIBS)] { read_liberty $lib }
read_db $results/6_final.odb
