.subckt divider_toggle vdd vss clk d q
* input latch
* stack of two, full rate
Ndatap upper d vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* stack of two, full rate
Nclockp sample clk upper vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* single device against the stack
Ndatan sample d vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* precharged stage
* restores eval within half a 10 ghz cycle
Nprecharge eval clk vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* stack of two, fast fall of eval
Nevaluate eval sample foot vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* stack of two, fast fall of eval
Nfoot foot clk vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07

* output latch
* the clocked device sits next to q so that q keeps its level when eval
* precharges, otherwise q shares charge with the stack node
* drives own input and the clock buffer
Noutp q eval vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* stack of two, same load
Nhold q clk hold vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* stack of two, same load
Noutn hold eval vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07

Cw_upper upper vss {wire_local_ff*1f}
Cw_sample sample vss {wire_local_ff*1f}
Cw_eval eval vss {wire_local_ff*1f}
Cw_foot foot vss {wire_local_ff*1f}
Cw_hold hold vss {wire_local_ff*1f}
.ends

* a precharged flop dips when its output stays high across an edge, so the
* counter uses two unprecharged latches instead
.subckt divider_stage vdd vss clk d q
* master, open while clk is low
* half rate, ample margin at ss
Ndatap upper d vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* half rate, ample margin at ss
Nclockp sample clk upper vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* half rate, ample margin at ss
Ndatan sample d vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* half rate, ample margin at ss
Nmasterp top sample vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* half rate, ample margin at ss
Nmasterclk master clk top vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* half rate, ample margin at ss
Nmastern master sample vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* slave, open while clk is high
* half rate, ample margin at ss
Nslavep slave master vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* half rate, ample margin at ss
Nslaveclk slave clk low vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* half rate, ample margin at ss
Nslaven low master vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* drives the next flop, feedback and output taps
Noutp q slave vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* drives the next flop, feedback and output taps
Nholdclk q clk hold vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* drives the next flop, feedback and output taps
Noutn hold slave vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

Cw_upper upper vss {wire_local_ff*1f}
Cw_sample sample vss {wire_local_ff*1f}
Cw_top top vss {wire_local_ff*1f}
Cw_master master vss {wire_local_ff*1f}
Cw_slave slave vss {wire_local_ff*1f}
Cw_low low vss {wire_local_ff*1f}
Cw_hold hold vss {wire_local_ff*1f}
.ends

.subckt divider vdd vss clk s0 s1 div divb half
* divide by two
Xtoggle vdd vss clk toggle toggle divider_toggle
* clocks three counter flops, 24 fins
Nhalfn clk2 toggle vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* clocks three counter flops, 24 fins
Nhalfp clk2 toggle vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07

* half-rate output for the calibration counter
* one fin, the least load that can sit on the toggle's output
Ntapn tap toggle vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* one fin, the least load that can sit on the toggle's output
Ntapp tap toggle vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* drives 1 ff of wire and the logic's input pin
Nhalfoutn half tap vss vss nmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* drives 1 ff of wire and the logic's input pin
Nhalfoutp half tap vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07

* divide by three, four or five
Xfirst vdd vss clk2 load q1 divider_stage
Xsecond vdd vss clk2 q1 q2 divider_stage
Xthird vdd vss clk2 q2 q3 divider_stage

* ratio decode
* s1 s0 = 00, 01 and 10 divide by 6, 8 and 10 in all, and 11 also divides by 10
* static select, speed irrelevant
Nthreen0 three s0 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* static select, speed irrelevant
Nthreen1 three s1 vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* static select, stack of two
Nthreep1 stack s1 vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* static select, stack of two
Nthreep0 three s0 stack vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* next q1 = not (q2 or three and q1 or s1 and q3)
* half-rate feedback, stacks of two
Nloadn2 load q2 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* half-rate feedback, stacks of two
Nloadn3 load three mid3 vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* half-rate feedback, stacks of two
Nloadn1 mid3 q1 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* half-rate feedback, stacks of two
Nloadn5 load s1 mid5 vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* half-rate feedback, stacks of two
Nloadn4 mid5 q3 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* stack of three
Nloadp2 top q2 vdd vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* stack of three
Nloadp3 inner three top vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* stack of three
Nloadp1 inner q1 top vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* stack of three
Nloadp5 load s1 inner vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* stack of three
Nloadp4 load q3 inner vdd pmos_lvt nfin=3 l=20n asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07

* complementary outputs
* light load on q3
Nsplitn split q3 vss vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* light load on q3
Nsplitp split q3 vdd vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* drives 3 ff of detector input and wire
Ndivn div split vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* drives 3 ff of detector input and wire
Ndivp div split vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* delay matched to the split inverter
Npassn pass vdd q3 vss nmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* delay matched to the split inverter
Npassp pass vss q3 vdd pmos_lvt nfin=2 l=20n asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* drives 3 ff of detector input and wire
Ndivbn divb pass vss vss nmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* drives 3 ff of detector input and wire
Ndivbp divb pass vdd vdd pmos_lvt nfin=4 l=20n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
* weak, aligns the crossings of div and divb
Nalignn divb div vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* weak, aligns the crossings of div and divb
Nalignp divb div vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* weak, aligns the crossings of div and divb
Nalignbn div divb vss vss nmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* weak, aligns the crossings of div and divb
Nalignbp div divb vdd vdd pmos_lvt nfin=1 l=20n asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

Cw_toggle toggle vss {wire_local_ff*1f}
Cw_tap tap vss {wire_local_ff*1f}
Cw_clk2 clk2 vss {wire_local_ff*1f}
Cw_load load vss {wire_local_ff*1f}
Cw_q1 q1 vss {wire_local_ff*1f}
Cw_q2 q2 vss {wire_local_ff*1f}
Cw_q3 q3 vss {wire_local_ff*1f}
Cw_three three vss {wire_local_ff*1f}
Cw_stack stack vss {wire_local_ff*1f}
Cw_mid3 mid3 vss {wire_local_ff*1f}
Cw_mid5 mid5 vss {wire_local_ff*1f}
Cw_top top vss {wire_local_ff*1f}
Cw_inner inner vss {wire_local_ff*1f}
Cw_split split vss {wire_local_ff*1f}
Cw_pass pass vss {wire_local_ff*1f}
.ends
