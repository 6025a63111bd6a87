# Wootick

Wootick is a bang-bang digital PLL that multiplies a 400 MHz reference to 2.4, 3.2 or 4.0 GHz for the PHY of a wide stacked-memory interface. It is built in ASAP7 low-threshold FinFETs at 0.7 V ±5 % over 0 to 105 °C. The analog blocks are hand-written SPICE subcircuits, and the loop logic is synthesisable SystemVerilog clocked by the reference, which runs inside ngspice through d_cosim and Verilator.

```
 ref ──┬───────────────────────────────► bbpd ──early──► logic (SystemVerilog, reference domain)
       │                                  ▲             │ g1..g7        t0..t30 l0..l4 h0 h1
       │                            div/divb            ▼               ▼
 bias ─nbias─► band ─vbp─► dac (base + 10-bit segmented) ─vring─► ring ─p/n─► buffer ─► clk_out
                                                                                 │
                                                 divider ÷6/8/10 ◄───────────────┘
```

The loop calibrates itself from reset. A start-up sequencer waits for the bias, picks the band by counting divided edges, sets the fine code by a counted frequency step, and then acquires phase and tracks, raising lock only after an exact 64-cycle count. The logic also holds loss-of-lock detection, a hold mode that freezes the codes during memory training, and an APB3 register block (rtl/README.md). The loop locks with binary-weighted bang-bang gain after "A Compact, Low-Power Low-Jitter Digital PLL" (sections "Proposed DPLL Architecture" and "DPLL Adaptive Algorithm"). The detector's weight w starts large, halves on every sign change and doubles after eight equal signs, and KR doubles after three consecutive doublings. The DAC has 31 thermometer MSB units, five binary LSB sources and two half-MSB sources that keep a unit from switching near LSB codes 00000 and 11111 (same document, section "DPLL Circuit Implementation"). The decoder shows every code as code + 16 LSB, so every step is one LSB and a unit switches only where the LSB field passes 7 to 8.

## Results

Every figure below comes from `signoff run signoff/wootick.toml` in .ci/run on a clean clone of commit 7940832, with an empty HOME and the shared documents beside it. That run ended SIGNOFF OPEN, with pytest at 208 passed, in 1726 s of wall time on eight cores. Rows marked schematic come from transistor benches with estimated wire loads and no extracted layout. Rows marked model come from the edge-by-edge model, whose parameters the model bench measures on the schematic blocks at the same corner in the same run. Rows that are not met or not built are listed in signoff/pending, which CI prints.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| range_low | at most 2.4 GHz | 1.360 | 1.495 | 1.397 | schematic, osc | met |
| range_high | at least 4.0 GHz | 4.292 | 4.212 | 4.559 | schematic, osc | met |
| band_overlap | at least 10 % | 36.4 to 40.5 | 40.1 to 41.7 | 35.7 to 40.5 | schematic, osc | met |
| fine_step | at most 1.5 MHz, worst of nominal and 16 seeds | 0.948 | 0.808 | 0.981 | schematic, osc | met |
| msb_monotonic | at least 0 MHz, worst of nominal and 16 seeds | 0.187 | 0.237 | 0.175 | schematic, osc | met |
| range_high_cold (own) | at least 4.0 GHz at 0 °C, R +15 % | 3.599 | 3.621 | 3.530 | schematic, osc_range | missed |
| range_low_hot (own) | at most 2.4 GHz at 105 °C, R -15 % | 2.000 | 1.926 | 2.010 | schematic, osc_range | met |
| lock_time | at most 2.0 µs, worst of 4 seeds, ÷8 | 1.358 | 1.405 | 1.258 | model | met |
| lock_time_div6 (own) | at most 2.0 µs, ÷6 | 1.638 | 1.783 | 1.268 | model | met |
| lock_time_div10 (own) | at most 2.0 µs, ÷10 | 1.605 | 1.480 | 1.620 | model | met |
| bandwidth | 5 to 20 MHz, at half, one and twice σ | 15.30 to 15.42 | 16.23 to 16.26 | 15.63 to 15.73 | model | met |
| peaking | at most 2.5 dB | 1.28 | 1.41 | 1.35 | model | met |
| bias_jitter (own) | at most 0.4 ps, estimated | 1.00 | 0.81 | 0.89 | model | missed |
| bias_drift (own) | at most 1/128 LSB a cycle | 0.00027 | 0.00040 | 0.00020 | schematic, model bench | met |
| jitter | at most 5.0 ps, estimated | | | | model | not built |
| lock_typical, lock_corners | locked = 1 | 1 | 1 | 1 | schematic, loop | met |
| spur | at most -32 dBc | -81.2 | -63.6 | -76.3 | schematic, loop | met |
| power | at most 32 mW at tt | 3.14 | (3.24) | (3.52) | schematic, loop, with OpenSTA logic power | met |
| agreement | at most 20 % | | | | loop and model | not built |
| duty | 50 ± 3 % | | | | schematic, duty | not built |
| logic_failures | 0 | 5 | | | model and RTL, logic | missed |
| logic_cases | at least 8 | 18 | | | logic | met |
| logic_reset | 0 unknown outputs | 0 | | | RTL, Icarus | met |
| setup_slack, hold_slack, route_violations | 0, 0, 0 | | | | flow | not built |

The power row holds tt only, so the ss and ff values are given for reference. The stretch rows were printed and missed: lock time 1.19 to 1.41 µs against 1 µs, and jitter is not built.

Other figures from the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| Transistor loop preset, band and code | 5, 779 | 5, 610 | 5, 527 |
| Worst phase error over the last 16 of 72 cycles | 1.71 ps | 3.37 ps | 1.67 ps |
| Output duty cycle over the locked window | 49.98 % | 50.14 % | 49.87 % |
| Detector switching point, divided edge after reference at the pins | 22.72 ps | 30.03 ps | 18.22 ps |
| Detector input-referred noise, estimated from .noise | 6.2 fs | 13.2 fs | 5.5 fs |
| Chain current noise into vring at 1 MHz, estimated from .noise | 54.8 pA/√Hz | 51.0 pA/√Hz | 56.2 pA/√Hz |
| Bias settling with fast high, to 0.1 % | 335 ns | 526 ns | 209 ns |
| Integrated jitter without the ring's own noise, estimated | 1.23 ps | 0.99 ps | 1.10 ps |

Random-jitter figures are estimates from simulated device noise (.noise) and say so in the bench output. No noiseless run is given as random jitter.

The tuning chain's noise is the open problem of this design. The bias now runs at twenty times its first current behind a 1.2 kHz filter, and the band mirror's diode and legs are twice their first size and drive vbp without a resistor. That brought the chain's current noise into vring at 1 MHz from 1.39 nA/√Hz in the first loop to 51 to 56 pA/√Hz, which the model turns into 0.8 to 1.0 ps of integrated jitter against the 0.4 ps budget of the chain. What is left is shared by the band diode and base leg, the bias filter's resistor and the DAC's base source, and a filter on vbp is ruled out by the DAC's gate leakage (doc/failures.rst).

The transistor loop starts from the preset band and code that its own oscillator points give, with fast low after the operating point, and the logic's counter and lock detector act during the run. The logic's lock flag does not rise within its 72 cycles, because lock needs 64 decisions at w ≤ 2 after the slew.

The lock transient of the first loop at tt (schematic, clean-clone CI run of commit a902b3d), drawn by doc/plot_lock.py from the bench's cycle table, and a cold start at ÷8 from the model with the RTL in Icarus (`make model MODE=div8`, the logic bench's own tables), drawn by doc/plot_cold_start.py:

![lock transient](doc/lock_transient.png)

![cold start](doc/cold_start.png)

## Use

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | Builds the cosim library, the kit views and the synthesised logic, then runs the closed-loop bench at one corner (tt, ss or ff) and prints lock, duty cycle, spur and power |
| `make model MODE=div8` | Runs the edge-by-edge model with cocotb driving the logic in Icarus from reset (also div6 and div10), prints the duration of each phase and the lock flag, and draws doc/cold_start.png for div8 |
| `make jitter CORNER=ss` | Runs the model bench at one corner and prints the estimated integrated random jitter, its band and each source's share from the bench's phase-noise profile. At ss it redraws doc/phase_noise.png |
| `make wire2x` | Reruns the osc, duty and model benches at every corner and the loop bench at ss, at the estimated wire loads and at twice them, and writes doc/wire2x.rst (about 3 CPU-hours, `JOBS=6` runs at a time) |
| `make crossings` | Runs the osc, duty and model benches at the crossings of the specification's ranges and writes doc/crossings.rst (about 1.5 CPU-hours) |
| `make tuning` | Draws doc/tuning.png from the osc bench's folders of the last `make signoff` |
| `make test` | What CI runs: build from source, pytest, `signoff run signoff/wootick.toml` whole, and a print of signoff/pending |

They need the sign-off command `signoff`, which is installed on the machine and is not part of this project. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN. The tools used are ngspice 45 with the kit's BSIM-CMG OSDI model, Verilator, Icarus Verilog, Yosys with read_slang and OpenSTA, all on the machine. Python packages (numpy, scipy, matplotlib, pytest, numba, cocotb) are installed from PyPI into build/venv by the Makefile.

## Benches

| Bench | Cells | Rows | CPU in the CI run |
|---|---|---|---|
| osc | bias band dac ring buffer divider | range_low, range_high, band_overlap, fine_step, msb_monotonic, over 16 mismatch seeds | 166, 170 and 416 s at tt, ss and ff |
| osc_range | the same | range_high_cold, range_low_hot | 28 to 44 s a run, six runs |
| model | every block | lock_time (÷6, ÷8, ÷10), bandwidth, peaking, bias_jitter, bias_drift | 451, 447 and 578 s |
| loop | every block | lock_typical, lock_corners, spur, power | 1332, 1316 and 1390 s |
| logic | none (no corners) | logic_failures, logic_cases, logic_reset | 39 s once, and 53 s for its planted fault |

The osc bench at ff took 416 s against its budget of 360 s in the CI run, where every core was busy, and 510 s in a loaded run while designing. Its tt and ss runs took under 200 s.

Mismatch in the osc bench is delvtrand on every device at 20 mV/√nfin, where a device longer than the minimum 20 nm counts as a series stack of l/20 nm fins (a DAC unit of 128 fins at 1200 nm counts as 7680). That is how the plan sizes the unit stacks. The bench also prints the failure rate that the literal rule on nfin alone would give, which is 67 to 82 % of DACs with a negative MSB step.

The osc bench measures oscillator points on the ring and buffer loaded by the divider and the clock-tree root, and takes the DAC's 1024 currents per band from two operating points and each source's steered current, checked against direct operating points within 0.1 LSB. The model bench measures the band table, the fine slopes near 2.4, 3.2 and 4.0 GHz, the DAC's MSB steps, the detector's offset, noise and metastability window, and the tuning chain's noise, settling and drift, then runs the model. The logic bench closes the model around the RTL in Icarus with tuning tables of its own, 18 % band steps spread from 0.65 to 1.5 of typical, and checks the Python copy of the logic against the RTL on every cycle.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and pll.sp, which wires them with the wire loads |
| rtl/ | Loop logic and the d_cosim wrapper (rtl/README.md has the registers, states and vector tables) |
| wootick/ | Measurement code, the edge-by-edge model with its Python copy of the logic, and the benches |
| syn/ | Synthesis and logic power |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | pytest tests, the cocotb logic bench (tests/cocotb), planted faults (tests/faults) and inputs written here (tests/cases) |
| doc/ | Design review findings, design failures, the lock plot and the cold-start plot |
