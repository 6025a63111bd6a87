.subckt pll vdd_bias vdd_band vdd_dac vdd_buffer vdd_divider vdd_bbpd vdd_line_dac vdd_line vdd_detector vss en fast ref early div divb half clk_out t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 l0 l1 l2 l3 l4 h0 h1 g1 g2 g3 g4 g5 g6 g7 s0 s1 r0 r1 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 late far over clk_i clk_q

* one supply pin a block, joined in the phy, so that each block's current can be read

* clock loop
xloop vdd_bias vdd_band vdd_dac vdd_buffer vdd_divider vdd_bbpd vss en fast ref early div divb half clk_out t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 l0 l1 l2 l3 l4 h0 h1 g1 g2 g3 g4 g5 g6 g7 s0 s1 outb nline pll_loop

* quadrature strobe
xline_dac vdd_line_dac vss nline r0 r1 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vline line_dac
xline vdd_line vss vline clk_out outb clk_i clk_q tap0 tap0b tap1 tap1b tap2 tap2b tap3 tap3b tap4 tap4b delay_line
xdetector vdd_detector vss ref div tap0 tap0b tap1 tap1b tap2 tap2b tap3 tap3b tap4 tap4b late far over line_detector

* wires of the strobe
Cwnline nline vss {wire_block_ff*1f}
Cwvline vline vss {wire_block_ff*1f}
Cwtap0 tap0 vss {wire_block_ff*1f}
Cwtap0b tap0b vss {wire_block_ff*1f}
Cwtap1 tap1 vss {wire_block_ff*1f}
Cwtap1b tap1b vss {wire_block_ff*1f}
Cwtap2 tap2 vss {wire_block_ff*1f}
Cwtap2b tap2b vss {wire_block_ff*1f}
Cwtap3 tap3 vss {wire_block_ff*1f}
Cwtap3b tap3b vss {wire_block_ff*1f}
Cwtap4 tap4 vss {wire_block_ff*1f}
Cwtap4b tap4b vss {wire_block_ff*1f}
Cwr0 r0 vss {wire_block_ff*1f}
Cwr1 r1 vss {wire_block_ff*1f}
Cwc0 c0 vss {wire_block_ff*1f}
Cwc1 c1 vss {wire_block_ff*1f}
Cwc2 c2 vss {wire_block_ff*1f}
Cwc3 c3 vss {wire_block_ff*1f}
Cwc4 c4 vss {wire_block_ff*1f}
Cwc5 c5 vss {wire_block_ff*1f}
Cwc6 c6 vss {wire_block_ff*1f}
Cwc7 c7 vss {wire_block_ff*1f}
Cwc8 c8 vss {wire_block_ff*1f}
Cwc9 c9 vss {wire_block_ff*1f}
Cwlate late vss {wire_block_ff*1f}
Cwfar far vss {wire_block_ff*1f}
Cwover over vss {wire_block_ff*1f}
.ends pll

.subckt pll_loop vdd_bias vdd_band vdd_dac vdd_buffer vdd_divider vdd_bbpd vss en fast ref early div divb half clk_out t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 l0 l1 l2 l3 l4 h0 h1 g1 g2 g3 g4 g5 g6 g7 s0 s1 outb nline

* tuning chain
xbias vdd_bias vss en fast nbias nline bias
xband vdd_band vss nbias g1 g2 g3 g4 g5 g6 g7 vbp band
xdac vdd_dac vss vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 l0 l1 l2 l3 l4 h0 h1 vring dac
xring vring vss p n ring

* output and feedback
xbuffer vdd_buffer vss p n clk_out outb buffer
xdivider vdd_divider vss clk_out s0 s1 div divb half divider
xbbpd vdd_bbpd vss ref div divb early bbpd

* wires between blocks
Cwnbias nbias vss {wire_block_ff*1f}
Cwvbp vbp vss {wire_block_ff*1f}
Cwvring vring vss {wire_block_ff*1f}
Cwp p vss {wire_block_ff*1f}
Cwn n vss {wire_block_ff*1f}
Cwclk_out clk_out vss {wire_block_ff*1f}
Cwoutb outb vss {wire_block_ff*1f}
Cwdiv div vss {wire_block_ff*1f}
Cwdivb divb vss {wire_block_ff*1f}
Cwhalf half vss {wire_block_ff*1f}
Cwearly early vss {wire_block_ff*1f}
Cwref ref vss {wire_block_ff*1f}
Cwfast fast vss {wire_block_ff*1f}

* control wires from the logic
Cwt0 t0 vss {wire_block_ff*1f}
Cwt1 t1 vss {wire_block_ff*1f}
Cwt2 t2 vss {wire_block_ff*1f}
Cwt3 t3 vss {wire_block_ff*1f}
Cwt4 t4 vss {wire_block_ff*1f}
Cwt5 t5 vss {wire_block_ff*1f}
Cwt6 t6 vss {wire_block_ff*1f}
Cwt7 t7 vss {wire_block_ff*1f}
Cwt8 t8 vss {wire_block_ff*1f}
Cwt9 t9 vss {wire_block_ff*1f}
Cwt10 t10 vss {wire_block_ff*1f}
Cwt11 t11 vss {wire_block_ff*1f}
Cwt12 t12 vss {wire_block_ff*1f}
Cwt13 t13 vss {wire_block_ff*1f}
Cwt14 t14 vss {wire_block_ff*1f}
Cwt15 t15 vss {wire_block_ff*1f}
Cwt16 t16 vss {wire_block_ff*1f}
Cwt17 t17 vss {wire_block_ff*1f}
Cwt18 t18 vss {wire_block_ff*1f}
Cwt19 t19 vss {wire_block_ff*1f}
Cwt20 t20 vss {wire_block_ff*1f}
Cwt21 t21 vss {wire_block_ff*1f}
Cwt22 t22 vss {wire_block_ff*1f}
Cwt23 t23 vss {wire_block_ff*1f}
Cwt24 t24 vss {wire_block_ff*1f}
Cwt25 t25 vss {wire_block_ff*1f}
Cwt26 t26 vss {wire_block_ff*1f}
Cwt27 t27 vss {wire_block_ff*1f}
Cwt28 t28 vss {wire_block_ff*1f}
Cwt29 t29 vss {wire_block_ff*1f}
Cwt30 t30 vss {wire_block_ff*1f}
Cwl0 l0 vss {wire_block_ff*1f}
Cwl1 l1 vss {wire_block_ff*1f}
Cwl2 l2 vss {wire_block_ff*1f}
Cwl3 l3 vss {wire_block_ff*1f}
Cwl4 l4 vss {wire_block_ff*1f}
Cwh0 h0 vss {wire_block_ff*1f}
Cwh1 h1 vss {wire_block_ff*1f}
Cwg1 g1 vss {wire_block_ff*1f}
Cwg2 g2 vss {wire_block_ff*1f}
Cwg3 g3 vss {wire_block_ff*1f}
Cwg4 g4 vss {wire_block_ff*1f}
Cwg5 g5 vss {wire_block_ff*1f}
Cwg6 g6 vss {wire_block_ff*1f}
Cwg7 g7 vss {wire_block_ff*1f}
Cws0 s0 vss {wire_block_ff*1f}
Cws1 s1 vss {wire_block_ff*1f}
.ends pll_loop
