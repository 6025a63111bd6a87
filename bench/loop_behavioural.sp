* behavioural closed loop around the real logic
.include corner/tt.inc
.param fstart=3.2e9 tref=2.5n

* digital models
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.model logic d_cosim simulation="../build/cosim/wootick_cosim.so" delay=10p irreversible=1
.model hi d_pullup
.model lo d_pulldown
.model flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model inv d_inverter rise_delay=10p fall_delay=10p
.model osc d_osc cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
.model fdiv d_fdiv div_factor=8 high_cycles=4 i_count=0 rise_delay=10p fall_delay=10p

* reference and reset
vref ref 0 pulse(0 {vdd} {tref+121p} 20p 20p {tref/2-20p} {tref})
vrst rst 0 pwl(0 0 3.7n 0 3.72n {vdd})
aref [ref rst] [ref_d rst_d] adc

* presets
aband2 band2_d hi
aband1 band1_d lo
aband0 band0_d lo
acode9 code9_d hi
acode8 code8_d lo
acode7 code7_d lo
acode6 code6_d lo
acode5 code5_d lo
acode4 code4_d lo
acode3 code3_d lo
acode2 code2_d lo
acode1 code1_d lo
acode0 code0_d lo
aweight3 weight3_d lo
aweight2 weight2_d hi
aweight1 weight1_d lo
aweight0 weight0_d hi
aoff7 off7_d lo
aoff6 off6_d lo
aoff5 off5_d lo
aoff4 off4_d lo
aoff3 off3_d hi
aoff2 off2_d hi
aoff1 off1_d lo
aoff0 off0_d lo
aki3 ki3_d lo
aki2 ki2_d lo
aki1 ki1_d lo
aki0 ki0_d hi
akr3 kr3_d lo
akr2 kr2_d hi
akr1 kr1_d hi
akr0 kr0_d lo
adiv1 div1_d lo
adiv0 div0_d hi

* logic
alo lo_d lo
acosim [ref_d rst_d early_d lo_d band2_d band1_d band0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d weight3_d weight2_d weight1_d weight0_d off7_d off6_d off5_d off4_d off3_d off2_d off1_d off0_d ki3_d ki2_d ki1_d ki0_d kr3_d kr2_d kr1_d kr0_d div1_d div0_d]
+ [t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d l4_d l3_d l2_d l1_d l0_d h0_d h1_d g7_d g6_d g5_d g4_d g3_d g2_d g1_d s0_d s1_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d acc9_d acc8_d acc7_d acc6_d acc5_d acc4_d acc3_d acc2_d acc1_d acc0_d wexp3_d wexp2_d wexp1_d wexp0_d] logic
abridge [t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d l4_d l3_d l2_d l1_d l0_d h0_d h1_d g7_d g6_d g5_d g4_d g3_d g2_d g1_d s0_d s1_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d acc9_d acc8_d acc7_d acc6_d acc5_d acc4_d acc3_d acc2_d acc1_d acc0_d wexp3_d wexp2_d wexp1_d wexp0_d]
+ [t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 l4 l3 l2 l1 l0 h0 h1 g7 g6 g5 g4 g3 g2 g1 s0 s1 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 acc9 acc8 acc7 acc6 acc5 acc4 acc3 acc2 acc1 acc0 wexp3 wexp2 wexp1 wexp0] dac

* oscillator: 18 % bands, fine range 23 %, fstart at band 4 code 512
bunits units 0 v={ (v(t30)+v(t29)+v(t28)+v(t27)+v(t26)+v(t25)+v(t24)+v(t23)+v(t22)+v(t21)+v(t20)+v(t19)+v(t18)+v(t17)+v(t16)+v(t15)+v(t14)+v(t13)+v(t12)+v(t11)+v(t10)+v(t9)+v(t8)+v(t7)+v(t6)+v(t5)+v(t4)+v(t3)+v(t2)+v(t1)+v(t0))*32/vdd }
bfine fine 0 v={ (v(l0)+2*v(l1)+4*v(l2)+8*v(l3)+16*v(l4)+16*v(h0)+16*v(h1))/vdd + v(units) }
bband bands 0 v={ (v(g1)+v(g2)+v(g3)+v(g4)+v(g5)+v(g6)+v(g7))/vdd }
bfreq cntl 0 v={ fstart/1e9*pow(1.18, v(bands)-4)*(1+0.23*(v(fine)-528)/1023) }
aosc cntl vco_d osc
adiv vco_d div_d fdiv

* detector: sample on the rising reference edge, retime on the falling one
arefb ref_d refb_d inv
asample div_d ref_d lo_d lo_d sample_d sampleb_d flop
ahi hi_d hi
aretime sample_d refb_d lo_d lo_d early_d earlyb_d flop
aprobe [div_d early_d vco_d] [div early vco] dac

.control
set wr_singlescale
set wr_vecnames
tran 1p 150n 0 5p
wrdata loop_behavioural.dat v(ref) v(div) v(early) v(dac9) v(dac8) v(dac7) v(dac6) v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(acc9) v(acc8) v(acc7) v(acc6) v(acc5) v(acc4) v(acc3) v(acc2) v(acc1) v(acc0) v(wexp3) v(wexp2) v(wexp1) v(wexp0)
.endc
.end
