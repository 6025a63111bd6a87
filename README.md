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

The loop locks with binary-weighted bang-bang gain after "A Compact, Low-Power Low-Jitter Digital PLL" (sections "Proposed DPLL Architecture" and "DPLL Adaptive Algorithm"). The detector's weight w starts large, halves on every sign change and doubles after eight equal signs, and KR doubles after three consecutive doublings. The DAC has 31 thermometer MSB units, five binary LSB sources and two half-MSB sources that keep a unit from switching near LSB codes 00000 and 11111 (same document, section "DPLL Circuit Implementation"). The decoder shows every code as code + 16 LSB, so every step is one LSB and a unit switches only where the LSB field passes 7 to 8.

## Results

Figures come from the closed-loop bench (bench `loop` of signoff/wootick.toml), which runs every analog block as transistors with the logic in d_cosim. They are schematic figures, with estimated wire loads and no extracted layout. Power adds the logic's power from OpenSTA on the synthesised netlist. Rows that are not met or not built are listed in signoff/pending, which CI prints.

The run is `signoff run signoff/wootick.toml` from .ci/run on a clean clone of commit a902b3d, whose netlist of the seven blocks has sha256 37cf4b7bf472c116 (the bench prints it). Every figure below is from the schematic.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| lock_typical | locked = 1 at tt | 1 | | | met |
| lock_corners | locked = 1 at every corner | 1 | 1 | 1 | met |
| spur | at most -32 dBc | -98.9 dBc | -75.4 dBc | -64.6 dBc | met |
| power | at most 32 mW at tt | 2.48 mW | (2.55 mW) | (2.79 mW) | met |
| agreement | at most 20 % | | | | pending: the model is not built |
| range_low, range_high, band_overlap | 2.4 to 4.0 GHz, overlap at least 10 % | | | | pending: the osc bench is not built |
| fine_step, msb_monotonic | at most 1.5 MHz, no negative MSB step | | | | pending: the osc bench is not built |
| duty | 50 ± 3 % | | | | pending: the duty bench is not built |
| lock_time, bandwidth, peaking, jitter | 2 µs, 5 to 20 MHz, 2.5 dB, 5.0 ps | | | | pending: the model is not built |
| logic_failures, logic_cases, logic_reset | 0, at least 8, 0 | | | | pending: the logic bench is not built |
| setup_slack, hold_slack, route_violations | 0, 0, 0 | | | | pending: the OpenROAD flow is not built |

Power is the supply power of the locked window (2.17, 2.24 and 2.48 mW) plus 0.31 mW of logic power from OpenSTA on the synthesised netlist at 400 MHz. The row holds power at tt only, so the ss and ff values are given for reference.

Other figures printed by the same runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset band and code | 5, 780 | 5, 615 | 5, 526 |
| Free-running frequency at the preset | 3.20006 GHz | 3.20288 GHz | 3.20254 GHz |
| Detector switching point, divided edge after reference at the pins | 22.72 ps | 30.04 ps | 18.23 ps |
| Phase error at the first edge | 40.16 ps | 40.19 ps | 40.20 ps |
| Slew at w = 32 with adaptation off | -4.60 ps a cycle | -3.98 ps a cycle | -3.67 ps a cycle |
| Worst phase error over the last 16 of 72 cycles | 1.54 ps | 1.65 ps | 2.07 ps |
| Output duty cycle over the locked window | 49.98 % | 50.14 % | 49.87 % |

The phase error is taken at the detector's pins at vdd/2 and counted from the detector's switching point, which the bench finds by bisection on the detector alone. Every reference cycle of the locked window holds exactly one divided edge, and every divided period exactly eight output edges. The loop is noiseless, so no figure here is random jitter.

The lock transient at tt, drawn by doc/plot_lock.py from the bench's cycle table:

![lock transient](doc/lock_tt.png)

## Use

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | Builds the cosim library, the kit views and the synthesised logic, then runs the closed-loop bench at one corner (tt, ss or ff) and prints lock, duty cycle, spur and power |
| `make test` | What CI runs: build from source, pytest, `signoff run signoff/wootick.toml` whole, and a print of signoff/pending |

Both need the sign-off command `signoff`, which is installed on the machine and is not part of this project. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN. The tools used are ngspice 45 with the kit's BSIM-CMG OSDI model, Verilator, Icarus Verilog, Yosys with read_slang and OpenSTA, all on the machine. Python packages (numpy, scipy, matplotlib, pytest) are installed from PyPI into build/venv by the Makefile.

## CPU time

| Bench | Corner | CPU time |
|---|---|---|
| loop (signoff, the run above) | tt | 1680 s |
| loop | ss | 1666 s |
| loop | ff | 1729 s |
| pytest (decoder and measurement tests) | none | under 1 s |
| Synthesis and OpenSTA power (make synth, make logic-power) | tt | about 6 s |

CI ran for 1793 s of wall time on eight cores, with the three corners of the loop bench side by side. The block benches in bench/ are run by hand and not in CI. Their CPU times, from the runs made while designing each block, are about 110 s a corner for ring_tune, 30 s for buffer_tune, 20 minutes at tt for divider_tune, 12 to 13 minutes a corner for bbpd_tune, 100 to 120 s for band_tune, 14 to 34 s for dac_tune.py nominal and 220 s for its 16-seed run, and 86 s for dac_tune.sp.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and pll.sp, which wires them with the wire loads |
| rtl/ | Loop logic and the d_cosim wrapper (rtl/README.md has the vector tables) |
| wootick/ | Measurement code and the closed-loop bench |
| bench/ | Block testbenches and the behavioural loop deck, kept as design aids. They judge no row |
| syn/ | Synthesis and logic power |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | pytest tests; tests/cases/ holds inputs written here |
| doc/ | Design review findings, design failures and the lock plot |
