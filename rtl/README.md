# Loop logic

The loop logic is synthesisable SystemVerilog clocked by the 400 MHz reference. It holds the bang-bang loop filter with its adaptive weight and proportional boost, a first-order sigma-delta modulator on the fraction of the code, the DAC decoder and the band decoder. The clock port is named `ref_clk` because `ref` is a SystemVerilog keyword. Every output is registered.

The adaptive weight follows the algorithm of "A Compact, Low-Power Low-Jitter Digital PLL" (sections "Proposed DPLL Architecture" and "DPLL Adaptive Algorithm"), and the half-MSB decoding follows its section "DPLL Circuit Implementation".

| File | Module | Function |
|---|---|---|
| wootick_logic.sv | wootick_logic | Loop state, output registers, reset and preset loading |
| wootick_loop_step.sv | wootick_loop_step | Next loop state for one value of the decision |
| wootick_gain_adapt.sv | wootick_gain_adapt | Weight adaptation and KR boost |
| wootick_loop_filter.sv | wootick_loop_filter | Integral and proportional paths with saturation |
| wootick_sigma_delta.sv | wootick_sigma_delta | First-order sigma-delta on the code fraction |
| wootick_dac_decoder.sv | wootick_dac_decoder | Code to thermometer units, binary sources and half-MSB sources |
| wootick_band_decoder.sv | wootick_band_decoder | Band to thermometer legs |
| wootick_reset_sync.sv | wootick_reset_sync | Two-flop release of rst_n |
| wootick_cosim.sv | wootick_cosim | Single-vector wrapper for d_cosim |
| cosim/verilator_shim.cpp | | d_cosim shim for vectors wider than 32 bits |

## Timing

On each rising edge of `ref_clk` the logic samples `early`, which the detector retimed on the falling edge before, and registers the new DAC controls on that same edge. A decision therefore reaches the DAC one reference cycle after the detector took it. Because `early` arrives only half a cycle before the edge, the next state for both values of the decision is computed from the registers by two copies of wootick_loop_step, and `early` drives only the final select in front of the flops.

## Reset and presets

`rst_n` is asynchronous and active low, and its release passes two flops. While it is held, every rising edge of `ref_clk` reloads the presets. The accumulator takes the preset code with a zero fraction, the weight takes its preset, and the DAC outputs show the preset code, so the DAC settles at the preset while the loop is in reset. The first decision is taken on the third rising edge after `rst_n` goes high, and decisions are numbered from zero there.

The accumulator and the output flops carry no reset, so that the preset reaches the DAC during reset. Their outputs are unknown in an event simulator until the first edge of `ref_clk`, with or without reset. A Verilated model starts them at zero, as d_cosim does for its outputs. The other flops are cleared by `rst_n`.

| Preset | Bits | Meaning |
|---|---|---|
| preset_band | 3 | Band, shown on g7..g1 |
| preset_code | 10 | Initial accumulator, integer part |
| preset_weight | 4 | Starting weight exponent, w = 2^e, values above 8 are taken as 8 |
| preset_adapt_off | 8 | Number of decisions with adaptation off |
| preset_ki | 4 | KI = 2^(e-8), values above 12 are taken as 12 |
| preset_kr | 4 | KR = 2^(e-8), values above 12 are taken as 12 |
| div_sel | 2 | Divider select, shown on s1 s0 (00 for ÷6, 01 for ÷8, 10 for ÷10) |

The settled loop uses KI = 1/128 (preset_ki = 1) and KR = 1/4 (preset_kr = 6). The band legs and the divider select follow their presets for now.

## Loop filter

The accumulator and the code are unsigned with 8 fraction bits and lie between 0 and 1023.0 (1023·256 in fraction units). With s = +1 for early = 0 and s = -1 for early = 1, each decision performs the steps below in order, and the step uses the weight and KR that the same decision has just produced.

1. Update the weight exponent e and the KR boost as in the next table.
2. acc = sat(acc + s·2^(ki + e)) in fraction units, which is acc + s·KI·w.
3. code = sat(acc + s·2^(kr + boost + e)) in fraction units, using the new acc.
4. The fraction of code is added to an 8-bit residue. The carry adds one LSB to the integer part, which is limited to 1023, and the DAC sees that integer.

Saturation clamps at 0 and 1023.0 and never wraps, because a wrap would be a 16 % frequency jump.

| Condition for a decision | Weight exponent | Run count | Doublings | Boost |
|---|---|---|---|---|
| Adaptation off (decision number below preset_adapt_off) | preset | 0 | 0 | off |
| Sign differs from the previous decision | e - 1, not below 0 | 1 | 0 | kept |
| Same sign, run count was 7 (8 equal signs) | e + 1, not above 8 | 0 | +1, up to 3 | on when doublings reach 3 |
| Same sign otherwise | kept | +1 | kept | kept |

A run of 8 equal signs counts as a doubling even when the weight is already at 256. The boost returns to off on the 256th consecutive decision at w = 1, and that decision already steps with the preset KR. The first decision after reset has no predecessor and never counts as a sign change. The sign history is kept while adaptation is off, so the first adaptive decision can halve the weight, but the count of equal signs starts again at that decision.

## DAC decoder

The 10-bit integer code C = {M, L} (M = C[9:5], L = C[4:0]) is decoded into units (t[k] = 1 for k below the unit count), the binary field l[4:0] and the half-MSB sources h0 and h1 of 16 LSB each.

| Case | Units | Binary | h1 | h0 |
|---|---|---|---|---|
| 8 ≤ L ≤ 23 | M | L | 0 | 1 |
| L ≥ 24 | M | L - 16 | 1 | 1 |
| L < 8 and M ≥ 1 | M - 1 | L + 16 | 1 | 1 |
| C < 8 | 0 | L + 16 | 0 | 0 |

With a unit worth 32 LSB the DAC sum is C + 16 LSB for every code, every step is one LSB, and a unit switches only where L passes 7 to 8. The band decoder sets g[k] = 1 for band ≥ k.

## Ports of wootick_logic

| Port | Direction | Bits | Description |
|---|---|---|---|
| ref_clk | in | 1 | 400 MHz reference |
| rst_n | in | 1 | Asynchronous reset, active low |
| early | in | 1 | Detector decision, 1 when the oscillator must slow down |
| preset_band .. div_sel | in | 35 | Presets as listed above |
| t | out | 31 | DAC thermometer units |
| l | out | 5 | DAC binary sources |
| h0, h1 | out | 1 each | DAC half-MSB sources |
| g | out | 7 (7:1) | Band legs |
| s0, s1 | out | 1 each | Divider select |
| dac_code | out | 10 | Integer code after the sigma-delta, as decoded onto the DAC |
| acc_code | out | 10 | Integer part of the accumulator |
| weight_exp | out | 4 | Weight exponent of the last decision |

## Cosim vectors

wootick_cosim has exactly one input vector `vin` and one output vector `vout`, because vlnggen reorders ports. The first pin of a d_cosim port list is the most significant bit of the vector, and within each field the most significant bit comes first.

| vin pins | vin bits | Field |
|---|---|---|
| 0 | 38 | ref_clk |
| 1 | 37 | rst_n |
| 2 | 36 | early |
| 3 | 35 | hold (not used yet) |
| 4..6 | 34:32 | preset_band[2:0] |
| 7..16 | 31:22 | preset_code[9:0] |
| 17..20 | 21:18 | preset_weight[3:0] |
| 21..28 | 17:10 | preset_adapt_off[7:0] |
| 29..32 | 9:6 | preset_ki[3:0] |
| 33..36 | 5:2 | preset_kr[3:0] |
| 37..38 | 1:0 | div_sel[1:0] |

| vout pins | vout bits | Field |
|---|---|---|
| 0..30 | 70:40 | t[30:0] |
| 31..35 | 39:35 | l[4:0] |
| 36 | 34 | h0 |
| 37 | 33 | h1 |
| 38..44 | 32:26 | g[7:1] |
| 45 | 25 | s0 |
| 46 | 24 | s1 |
| 47..56 | 23:14 | dac_code[9:0] |
| 57..66 | 13:4 | acc_code[9:0] |
| 67..70 | 3:0 | weight_exp[3:0] |

## Building the cosim library

`make cosim` writes build/cosim/wootick_cosim.so through ngspice's vlnggen script and Verilator, without -march=native. The shim that vlnggen ships handles ports of up to 32 bits only. A 33 to 64 bit port compiles but sets the wrong bits, and a wider port does not compile. The project shim rtl/cosim/verilator_shim.cpp handles any width with the same pin order. It is staged in build/cosim/src, which vlnggen searches before its own directory because the first entry of the ngspice sourcepath is the working directory. vlnggen exits with status 0 when Verilator fails, so the rule checks that the library exists.

## Deck usage

The lines below were run in ngspice 45 with a 1 ps maximum step. The bridges and d_cosim carry explicit delays of 10 ps, so an output crosses half supply 25 ps after the reference edge with a 10 to 90 % rise of 8 ps. Presets are tied to vdd or 0 through the input bridge.

```
.model adc adc_bridge in_low=0.35 in_high=0.35 rise_delay=10p fall_delay=10p
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.model wootick_a d_cosim simulation="build/cosim/wootick_cosim.so" delay=10p irreversible=1
aclock [ref rst early 0] [ref_d rst_d early_d hold_d] adc
aconst_a [0 vdd vdd 0 vdd vdd vdd vdd vdd 0 vdd 0 0 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd
+ vdd 0 0 vdd] [band2_d band1_d band0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d
+ code2_d code1_d code0_d weight3_d weight2_d weight1_d weight0_d off7_d off6_d off5_d off4_d off3_d
+ off2_d off1_d off0_d ki3_d ki2_d ki1_d ki0_d kr3_d kr2_d kr1_d kr0_d div1_d div0_d] adc
acosim_a [ref_d rst_d early_d hold_d band2_d band1_d band0_d code9_d code8_d code7_d code6_d code5_d
+ code4_d code3_d code2_d code1_d code0_d weight3_d weight2_d weight1_d weight0_d off7_d off6_d
+ off5_d off4_d off3_d off2_d off1_d off0_d ki3_d ki2_d ki1_d ki0_d kr3_d kr2_d kr1_d kr0_d div1_d
+ div0_d]
+ [t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d t15_d
+ t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d l4_d l3_d l2_d
+ l1_d l0_d h0_d h1_d g7_d g6_d g5_d g4_d g3_d g2_d g1_d s0_d s1_d dac9_d dac8_d dac7_d dac6_d
+ dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d acc9_d acc8_d acc7_d acc6_d acc5_d acc4_d acc3_d acc2_d
+ acc1_d acc0_d wexp3_d wexp2_d wexp1_d wexp0_d] wootick_a
abridge_a [t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d
+ t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d l4_d l3_d
+ l2_d l1_d l0_d h0_d h1_d g7_d g6_d g5_d g4_d g3_d g2_d g1_d s0_d s1_d dac9_d dac8_d dac7_d dac6_d
+ dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d acc9_d acc8_d acc7_d acc6_d acc5_d acc4_d acc3_d acc2_d
+ acc1_d acc0_d wexp3_d wexp2_d wexp1_d wexp0_d]
+ [t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6
+ t5 t4 t3 t2 t1 t0 l4 l3 l2 l1 l0 h0 h1 g7 g6 g5 g4 g3 g2 g1 s0 s1 dac9 dac8 dac7 dac6 dac5 dac4
+ dac3 dac2 dac1 dac0 acc9 acc8 acc7 acc6 acc5 acc4 acc3 acc2 acc1 acc0 wexp3 wexp2 wexp1 wexp0] dac
```

The presets in this example are band 3, code 500, weight exponent 5 (w = 32), adaptation off for 10 decisions, KI = 1/128, KR = 1/4 and ÷8. Two d_cosim instances in one deck need their own model cards with different `irreversible` values, because ngspice crashes when two instances register the same value. The debug fields need no bridge when the deck reads them as event nodes (for example with eprvcd).

## Synthesis and power

`make synth` maps wootick_logic with Yosys (read_slang) to the LVT cells of the ORFS asap7 platform at the typical corner (NLDM, 0.7 V, 25 °C), with the platform's dont-use list. The two loop steps are kept as separate modules until they are mapped, because abc would otherwise fold the late select on `early` back into the adders. `make logic-power` runs OpenSTA on that netlist and prints `logic_power_mw`.

| Power condition | Value |
|---|---|
| Clock on ref_clk | 400 MHz, ideal, 20 ps transition |
| early | input delay 1250 ps, 0.5 transitions a cycle (random decisions in lock) |
| rst_n and presets | static |
| Load on each output | 1 fF, the input of a switch driver |

| Result at the typical corner | Value |
|---|---|
| Cells | 1467 (114 flops) |
| Cell area | 187.1 µm² |
| Worst setup slack | +701 ps |
| Power | 0.247 mW |

The power is a vectorless estimate from propagated activity, without wires or clock tree.
