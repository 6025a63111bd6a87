# Wootick

Wootick is a bang-bang digital PLL that multiplies a 400 MHz reference to 2.4, 3.2 or 4.0 GHz for the PHY of a wide stacked-memory interface. It is built in ASAP7 low-threshold FinFETs at 0.7 V ±5 % over 0 to 105 °C. The analog blocks are hand-written SPICE subcircuits, and the loop logic is synthesisable SystemVerilog clocked by the reference, which runs inside ngspice through d_cosim and Verilator and is routed by the kit's stock OpenROAD flow.

```
 ref ──┬───────────────────────────────► bbpd ──early──► logic (SystemVerilog, reference domain) ──en, fast──┐
       │                                  ▲             │ g1..g7        t0..t30 l0..l4 h0 h1                 │
       │                            div/divb            ▼               ▼                                    │
 bias ─nbias─► band ─vbp─► dac (base + 10-bit segmented) ─vring─► ring ─p/n─► buffer ─► clk_out              │
  ▲                                                                              │                           │
  │                                              divider ÷6/8/10 ◄───────────────┘                           │
  │                                                │ div, half ──► logic                                     │
  └──────────────────────────────────────────────────────────────────────────────────────────────────────────┘

 bias ─nline─► line dac ─vline─► delay line (cell 0, cells 1 to 4) ──► clk_i (tap 0), clk_q (tap 1)
                 ▲ r0 r1 c0..c9    ▲ out, outb from the buffer    │ taps 0, 2, 3, 4
                 │                                                ▼
          strobe logic (reference domain) ◄──late, far, over── line detector ◄── div (window), ref
```

The loop calibrates itself from reset. A start-up sequencer waits for the bias, picks the band and sets the fine code by counting the edges of the divider's half-rate clock, and then acquires phase and tracks, raising lock only after an exact 64-cycle count of divided edges. An acquisition that rests on a rail or does not lock in time is stepped again in the neighbouring band once, and otherwise ends in a calibration failure, so a calibration always ends locked or failed. The logic also holds loss-of-lock detection, a hold mode that freezes the codes during memory training, and an APB3 register block (rtl/README.md). The loop locks with binary-weighted bang-bang gain after "A Compact, Low-Power Low-Jitter Digital PLL" (sections "Proposed DPLL Architecture" and "DPLL Adaptive Algorithm"). The detector's weight w starts large, halves on every sign change and doubles after nine equal signs, and KR doubles after three consecutive doublings. The DAC has 31 thermometer MSB units, five binary LSB sources and two half-MSB sources that keep a unit from switching near LSB codes 00000 and 11111 (same document, section "DPLL Circuit Implementation"). The decoder shows every code as code + 16 LSB, so every step is one LSB and a unit switches only where the LSB field passes 7 to 8.

## Results

Every figure below comes from `signoff run signoff/wootick.toml` in .ci/run on a clean clone of commit c0c6b6c, with an empty HOME and the shared documents beside it, unless a row says otherwise. That run ended SIGNOFF OPEN (not signed off) and .ci/run passed in 3295 s of wall time, beside a release run on the same machine. Its spec group met 32 of 33 items in 1353 s, and the one left, bias_jitter, is out of reach by three recorded attempts. All five planted faults moved their row (1312 s). Rows marked schematic come from transistor benches with estimated wire loads and no extracted layout. Rows marked model come from the edge-by-edge model, whose parameters the model bench measures on the schematic blocks at the same corner in the same run. The flow's rows come from the routed logic with its extracted parasitics. Rows that are not met are listed in signoff/pending, which CI prints.

`signoff run signoff/wootick.toml --release` was run on a clean clone of commit c0c6b6c and ended SIGNOFF OPEN (not signed off): spec 32 of 33 items in 1379 s with bias_jitter out of reach, faults 5 of 5 in 1294 s. Its values equal the CI run's, and doc/record, doc/datasheet.md, doc/tuning.png and doc/phase_noise.png were made from it. The first release run of this design, on commit 23cea6f, ended SIGNOFF FAIL with the same figures, because pins_on_m2 was caught again while its pending row still stood. The quadrature output is not built yet and stays in signoff/pending.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| range_low | at most 2.4 GHz | 1.552 | 1.702 | 1.594 | schematic, osc | met |
| range_high | at least 4.0 GHz | 5.081 | 4.779 | 5.455 | schematic, osc | met |
| band_overlap | at least 10 % | 31.37 to 36.74 | 34.95 to 42.32 | 30.84 to 37.13 | schematic, osc | met |
| fine_step | at most 1.5 MHz, worst of nominal and 16 seeds | 0.8494 | 0.7695 | 0.945 | schematic, osc | met |
| msb_monotonic | at least 0 MHz, worst of nominal and 16 seeds | 0.181 | 0.2435 | 0.1616 | schematic, osc | met |
| duty | 50 ± 3 %, nominal and 16 seeds | 49.10 to 50.63 | 49.12 to 50.96 | 49.06 to 50.43 | schematic, duty | met |
| range_high_cold (own) | at least 4.0 GHz at 0 °C, R +15 % | 4.335 | 4.312 | 4.26 | schematic, osc_range | met |
| range_low_hot (own) | at most 2.4 GHz at 105 °C, R -15 % | 2.261 | 2.175 | 2.268 | schematic, osc_range | met |
| divider_top (own) | no wrong period at ÷6, ÷8 and ÷10 at 1.1 times band 7's top, 105 °C, 0.665 V, R -15 % | 0 | 0 | 0 | schematic, divider | met |
| lock_time | at most 2.0 µs, worst of 4 seeds, ÷8 | 0.895 | 0.97 | 1.025 | model | met |
| lock_time_div6 (own) | at most 2.0 µs, ÷6 | 1.1875 | 0.9375 | 1.005 | model | met |
| lock_time_div10 (own) | at most 2.0 µs, ÷10 | 1.135 | 0.9575 | 1.4575 | model | met |
| lock_flag (own) | at most 1.6 µs, every seed at ÷6, ÷8 and ÷10 | 1.3625 | 1.35 | 1.3475 | model | met |
| bandwidth | 5 to 20 MHz, at half, once and twice the rms at the detector | 9.378 to 17.35 | 9.209 to 16.90 | 9.559 to 17.92 | model | met |
| peaking | at most 2.5 dB, at the same three noise scales | 1.439 | 1.529 | 1.46 | model | met |
| jitter | at most 5.0 ps, estimated, 10 kHz to 200 MHz | 1.766 | 1.499 | 1.720 | model, estimated | met |
| bias_jitter (own) | at most 0.4 ps, estimated | 1.283 | 0.9503 | 1.228 | model, estimated | missed, out of reach |
| bias_settling (own) | at most 160 ns (the 64-cycle bias wait), fast high, to 0.1 % | 93.5 | 140.5 | 61.13 | schematic, model bench | met |
| bias_drift (own) | at most 1/128 LSB a cycle | 0.000176 | 0.000203 | 0.000161 | schematic, model bench | met |
| bias_walk (own) | at most 4 LSB, fast low against fast high, filter settled | 1.312 | 2.062 | 0.984 | schematic, model bench | met |
| false_alarm (own) | at least 1 (ten years), log10 years, each loss-of-lock rule at twice the rms, estimated | 41.4 | 41.5 | 43.3 | model, tail fit | met |
| lock_typical, lock_corners | locked = 1 | 1 | 1 | 1 | schematic, loop | met |
| spur | at most -32 dBc | -63.84 | -69.64 | -72.64 | schematic, loop | met |
| agreement | at most 20 % | 1.74 | 0.66 | 2.59 | loop against the model | met |
| power | at most 32 mW at tt | 4.737 |  |  | schematic, loop, with the routed logic's power from OpenSTA | met |
| standby_power (own) | at most 0.2 mW at tt, enable low | 0.1471 |  |  | schematic, standby | met |
| logic_failures | 0 | 0 |  |  | model and RTL, logic | met |
| logic_cases | at least 8 | 29 |  |  | logic | met |
| logic_reset | 0 unknown outputs | 0 |  |  | RTL, Icarus | met |
| setup_slack | at least 0 ns, slow and fast Liberty, 5 % derate | 0.1051 |  |  | routed layout, flow | met |
| hold_slack | at least 0 ns, slow and fast Liberty, 5 % derate | 0.0149 |  |  | routed layout, flow | met |
| route_violations | 0 | 0 |  |  | routed layout, flow | met |

The power row holds tt only. The flow runs once and times its own Liberty corners, so its rows stand at tt. The stretch rows were printed: jitter met the 4.0 ps stretch, and lock_time missed the 1 µs stretch with 1.025 µs at ff. bias_jitter is recorded as out of reach by three attempts (doc/attempts). Bandwidth and peaking are printed at three noise scales a corner, lock_flag for four seeds at each of ÷6, ÷8 and ÷10, and false_alarm once for each loss-of-lock rule (the count rule gave 323.6 to 375.4 and the swing rule 41.4 to 43.3 log10 years). With the weight doubling after nine equal signs, the bandwidth's top at ff fell from 19.81 to 17.92 MHz, and the spur at tt rose from -67.1 to -63.8 dBc. The power at tt is 4.74 mW, 0.14 mW more than with eight equal signs, all of it in the routed logic's figure from OpenSTA (1.199 against 1.341 mW). The run count gained one flop, and the rest of that rise was not traced. The analog blocks' supply power is unchanged.

Other figures from the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| Transistor loop preset, band and code | 4, 653 | 4, 492 | 4, 407 |
| Worst phase error over the last 16 of 72 cycles (schematic, loop) | 2.54 ps | 4.09 ps | 2.96 ps |
| Output duty cycle over the last 16 cycles (schematic, loop) | 49.98 % | 50.14 % | 49.87 % |
| Supply power of bias, band mirror, DAC with ring, buffer, divider and detector (schematic, loop) | 0.866, 0.585, 1.909, 0.024, 0.010, 0.003 mW | 0.900, 0.618, 1.973, 0.020, 0.009, 0.003 mW | 0.984, 0.660, 2.176, 0.031, 0.012, 0.004 mW |
| Logic power, reference at 400 MHz and half-rate clock at 1.6 GHz (routed, OpenSTA, typical Liberty) | 1.341 mW | | |
| Worst setup and hold slack at the slow Liberty corner (routed, flow) | 0.105 ns, 0.039 ns | | |
| Worst setup and hold slack at the fast Liberty corner (routed, flow) | 0.200 ns, 0.015 ns | | |
| Detector's static phase offset, divided edge after reference at the pins (schematic, model bench) | 2.87 ps | 4.28 ps | 1.71 ps |
| Detector input-referred noise, estimated from .noise (schematic, model bench) | 39 fs | 91 fs | 36 fs |
| Chain current noise into vring at 1 MHz, estimated from .noise (model bench) | 54.6 pA/√Hz | 50.1 pA/√Hz | 57.0 pA/√Hz |
| Bias settling with fast high, to 0.1 % (schematic, model bench) | 93 ns | 140 ns | 61 ns |
| Time constant of the bias filter's walk (schematic, model bench) | 20.9 µs | 27.5 µs | 15.1 µs |
| Lock flag held from, worst of 4 seeds at ÷8 (model) | 1.27 µs | 1.18 µs | 1.35 µs |
| Supply power of the analog blocks with enable low (schematic, standby) | 0.147 mW | | |

The detector's static phase offset is where the loop settles: the divided edge trails the reference by that much at the detector's pins. It was 22.7, 30.0 and 18.2 ps at tt, ss and ff before div and divb got a buffer matched to the detector's clock path and the latch's sampling delay, and it is now 1.7 to 4.3 ps, a spread of 2.6 ps. The buffer raised the detector's estimated noise to 36 to 91 fs, which stays far below the reference's 0.3 ps.

## Commands

Two commands cover the IP:

| Command | What it does |
|---|---|
| `make test` | What CI runs: builds the kit views, the cosim library and the routed logic from source, runs pytest and `signoff run signoff/wootick.toml` whole, and prints signoff/pending |
| `make datasheet` | Builds doc/datasheet.md from the committed record of a whole sign-off run (doc/record), doc/modes.rst, the block diagram above, the pins of spice/pll.sp, the port and register tables of rtl/README.md, the plots and signoff/pending. pytest fails while the committed datasheet differs from a fresh build, so it is rebuilt in the commit that changes any of these |

`make test` needs the sign-off command `signoff`, a required tool that is installed on the machine and is not part of this project. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN. The tools used are ngspice 45 with the kit's BSIM-CMG OSDI model, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts at $FLOW_HOME, and KLayout, all on the machine. Python packages (numpy, scipy, matplotlib, pytest, numba, cocotb) are installed from PyPI into build/venv by the Makefile.

## Design notes

The estimated integrated random jitter at ss, 1.50 ps, is shared as follows (model estimate, the model bench's profile at ss in `signoff run signoff/wootick.toml --release` on a clean clone of commit 7ab6e9f, drawn below by `python -m wootick.jitter`): the band mirror 0.87 ps, the ring's own devices 0.85 ps, the detector's quantization 0.64 ps, the DAC base source 0.32 ps, the buffer with its coupling resistors 0.30 ps, the reference 0.17 ps, the DAC units 0.14 ps, the loop's dither 0.13 ps and the detector's own noise 0.10 ps, with the nbias filter, the LSB sources, the bias core and the bypass below 0.04 ps each. Added in power these shares give 1.47 ps, 96 % of the total's power. Before the quantization share was counted and the ring's rejection was measured at 5, 7, 14, 20 and 50 MHz as well, the shares gave 1.24 ps against 1.47 ps, and 0.79 ps in quadrature was named by no source. The quantization is what a bang-bang detector adds beyond its linear gain, which is set by the whole jitter at its input, and the rejection's peak about the loop bandwidth had fallen between the decade points. The band mirror is the largest part of the tuning chain (80 to 85 % of its noise at 1 MHz), which is why bias_jitter, the chain's own budget of 0.4 ps, is missed while the jitter row has a margin of 3.3 ps.

![phase noise by source](doc/phase_noise.png)

No noiseless run is given as random jitter, and every random-jitter figure says in the bench output that it is an estimate from simulated sensitivities and device noise.

### How the jitter is estimated

The jitter row is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The model bench builds it at every corner in four steps:

1. The ring's impulse sensitivity comes from 20 charge kicks of 2 fC on node p, three cycles apart, in one transient at 200 steps a cycle, timed at the ring's own p and n crossings against a run without kicks. The other five nodes take the same function shifted by k/6 of a period, which the node waveforms confirm within 0.06 % of the swing. A kick at twice the charge checks that the response is linear.
2. .noise of the ring's devices at 24 bias points of the cycle, with every ring node held at its voltage at that instant, gives each device's noise current with its flicker part (the BSIM-CMG 1/f term) and its white part apart. Each device counts with the sensitivity of its drain less that of its source, as a cyclostationary source. The buffer's devices count as edge-time noise while their stage crosses mid-rail, and its two coupling resistors (Rfp, Rfn) by their thermal noise voltage at the input amplifiers' gates, read by .noise with the gates free, over the gates' slew. The tuning chain's blocks (bias core, nbias filter resistor, filter bypass, band mirror, DAC base, units and LSB sources) come from .noise into vring held at its running voltage, times the oscillator gain.
3. These sources join the edge model's plant as frequency noise and edge-time noise, and the model runs the closed loop with its bit-exact copy of the logic, the detector's estimated noise, the reference's 0.3 ps rms and the loop's own bang-bang dither and ΣΔ pattern, from a cold start with a fixed seed. model.jitter_ps is the output's integrated jitter from 10 kHz to 200 MHz over 2^20 reference cycles.
4. Each oscillator source's share goes through the rejection that the model measures with frequency modulation at the settled gain, so the loop's suppression is its own and not a first-order high-pass. The reference, detector and dither shares come from runs with every random source off, then the detector's and the reference's noise added in turn. The dither record has no random source. The quantization share comes from the full run itself. A bang-bang detector's gain K is set by the whole jitter at its input, and its decisions are split as sign = K·error + q, with K taken so that q is uncorrelated with the phase error (Bussgang). q / K then acts as input noise of about (π/2 - 1) times the variance at the detector, and it is passed through the loop transfer fitted to the modulation sweep. It holds the detector's own noise as well, which the detector share also counts.

The shares come from separate runs and from the measured rejection, so they need not add up exactly to the total. The coupling resistors were left out at first on a kT/C estimate of about 0.1 ps, which took the ring's full swing at the gate. The gates see an attenuated, slower swing, and counted at their own slew the resistors take the buffer's share at ss from 0.23 to 0.30 ps (make jitter on clean clones of commits a780ea4 and 53544fb). The ÷6 and ÷10 lock runs reuse the noise measured at 3.2 GHz, scaled by the larger of f/3.2 GHz and its square.

### Lock time

The lock time of a seed is the later of two times from the same cold start: the noiseless run's phase error on every edge within 5 ps to the end of the 10 µs run, which is the loop's own settling with any limit cycle or late offset, and the noisy run's mean error over the last 16 edges within 5 ps for 400 edges. An edge-by-edge window on the noisy run would test 2.5 to 3.5 σ excursions of random jitter, which the jitter row bounds apart (doc/design_review.rst, findings 24 to 27). The model bench prints both, the noisy edge-by-edge time and the time from which the logic's lock flag holds, for every seed.

### Open problems

The tuning chain's noise is the open problem of this design. The bias runs at twenty times its first current behind a 7.7 kHz filter of 130 kΩ and 160 pF, and the band mirror's diode and legs are twice their first size and drive vbp without a resistor. That brought the chain's current noise into vring at 1 MHz from 1.39 nA/√Hz in the first loop to 51 to 56 pA/√Hz, which the model turns into 0.87 to 1.04 ps of integrated jitter against the 0.4 ps budget of the chain. The band mirror now holds 80 to 85 % of it, and a filter on vbp is ruled out by the DAC's gate leakage (doc/failures.rst).

The band mirror's legs were re-sized so that both crossings of the range hold with the plan's 3 % margins. Band 7's top at 0 °C with every resistor 15 % high is 4.33, 4.30 and 4.26 GHz at tt, ss and ff (range_high_cold, at least 4.0, was 3.52 to 3.62 GHz on the first band table), and band 0's bottom at 105 °C with resistors 15 % low is 2.24, 2.15 and 2.25 GHz (range_low_hot, at most 2.4), from the osc_range bench of `signoff run --release` on a clean clone of commit 7ab6e9f. The steps came out 13.7 to 15.9 % at tt, 14.4 to 16.5 % at ff, tapered toward band 7 so that the top bands still overlap by 3 % either side of their centre, and 9.7 to 14.6 % at ss. At ss the ring's frequency goes as about the 0.63 power of its current in the top bands, where the DAC sources lose headroom, so no leg ratio fits the plan's 14.5 to 16.5 % at every corner, and the margins and overlaps were kept instead. vring at band 7's top at ss is 0.398 V at 4.76 GHz and about 0.37 V at 4.0 GHz, under the plan's 0.44 V, and fine_step and msb_monotonic hold at the top codes. The chain's supply current at tt rises by about 0.17 mW at band 0 and 1.1 mW at band 7 at code 0, and at 3.2 GHz by about 0.08 mW (operating points while designing, schematic). The loop bench's power at tt is 4.15 mW against 4.05 mW on the first band table (clean-clone CI runs of commits 7cb5959 and 7b40056). The divider divides exactly at ÷6, ÷8 and ÷10 at 1.1 times band 7's top at 105 °C, 0.665 V and R -15 % at every corner (divider_top), and scratch runs of the same bench found it exact up to 30 GHz at ff, so the band plan needed no change to it.

The crossings and the doubled wire loads were run again on the release design, from a clean clone of commit 2195924 (doc/crossings.rst and doc/wire2x.rst, with the sweeps' own commands). Every row of the osc and duty benches holds at the four crossings, and the model bench meets every row there but bias_jitter. The bandwidth at half the rms at the detector, which had reached 20.40 MHz at ff with R and C 15 % high on commit ecbf257, is 18.51 MHz there now that w doubles after nine equal signs rather than eight (doc/failures.rst, "Bandwidth above 20 MHz at ff with R and C +15 %"), and the lowest bandwidth at any crossing and noise scale is 8.47 MHz. The lock flag comes within 1.393 µs at every crossing, bias_walk reads at most 2.37 LSB and false_alarm at least 32.4 log10 years. Three earlier attempts at that bandwidth with gains that are powers of two are kept in doc/attempts: halving KI left 20.29 MHz, halving KR raised the peaking to 2.87 dB, and halving both put the flag at up to 2.32 µs. In the wire-load sweep every row that is met at 1× is met at 2×, and the loop locked at ss at both, with spurs of -69.6 and -65.6 dBc. Its two loop runs were made first, beside `make modes`, and the sweep then read them from their logs.

### Mission mode

Calibration chooses the band, and once the loop has locked only the fine code moves. In track the loop therefore follows supply and temperature only within the fine range of that band. The oscillator's frequency at a fixed band and code moves strongly with temperature, so a large temperature change after calibration, such as a large part of the 0 to 105 °C range, drives the code to a rail. The phase then slips, lock falls and the band search runs again, and clk_out steps through the bands unlocked until lock rises again. A die that is calibrated cold and then heats through much of that range loses lock in this way. Setting control.restart calibrates again at the present temperature, with clk_out unlocked until the new lock, so a PHY should restart once the die is near its working temperature and at a time when it can take an unlocked clock.

Once fast falls, the gate leakage of the band legs on the filtered nbias crosses the filter resistor. With the first filter of 3.3 MΩ and 40 pF that walked the DAC current down by 24, 46 and 15 LSB at tt, ss and ff over 95 to 175 µs after lock, so a hold that began right after lock missed its count. The filter is now 130 kΩ and 160 pF, with the bias output leg and its bypass four times wider so that the capacitor still settles in the 64-cycle bias wait. The walk is then 1.3, 2.1 and 1.0 LSB at tt, ss and ff and at most 2.4 LSB at the crossings, within the 4 LSB (0.1 % of the band current) that own row bias_walk allows, and the chain's noise into vring at 1 MHz rose by 1.4 to 3.4 % (wootick/chain.py while designing, schematic, doc/failures.rst). The bias draws 0.85 mA more. The model carries the walk as an exponential with the total and time constant that the model bench measures, and the logic bench holds the loop for 200 µs right after lock while its plant walks by 4 LSB with the time constant at ss.

Track drops lock on a wrong 64-cycle count of divided edges or on a swing of acc over 16 LSB within a lock window. The sign-history rule of the earlier logic fired about every 12 minutes at twice the estimated rms at the detector and caught nothing that the swing misses, so it was removed. Own row false_alarm holds each rule's mean interval between false alarms at twice the rms to at least ten years. The model bench estimates it from a tail fit of per-window statistics in 17 settled records of the model, and prints it as log10 years, because a count error needs a phase excursion of 1.25 ns and its estimate lies far beyond a float's range.

control.enable drives the bias's en, so with enable low the bias, band mirror, DAC and ring are off, and fast is held high so that the filter discharges through its bypass. Every start through enable, a preset start included, waits the 64-cycle bias time with fast high. The standby bench reads the analog blocks' supply power with en low at tt (own row standby_power, at most 0.2 mW, under 5 % of the power row's figure). Most of it is the output buffer's self-biased input stage, which stays biased with its input at rest. The logic's own power with its reference running is not part of that row.

On the widened band table the lock flag came at 1.628 µs at ss at ÷6 in the model, against the plan's 1.6 µs. The frequency step leaves the phase anywhere within half a reference period, and near half a period the detector's sign flips as the phase crosses the wrap. Halving w on those flips left the loop to slew up to 1.25 ns at a low weight, and the doublings on the way switched the KR boost on. w now holds over the first eight decisions of an acquisition, and the bias wait is 64 cycles, since the bias settles in 140 ns at worst. The clean-clone CI run of commit 0503cf9 flagged within 1.21, 1.33 and 1.28 µs at tt, ss and ff (doc/failures.rst, "Lock flag came late after a start near half a period"). Three other changes to the acquisition, tried first, left runs later than 1.6 µs. The transistor loop starts from presets, which neither change reaches.

The loop bench took 2204, 2168 and 2293 s of CPU at tt, ss and ff in the CI run of 0503cf9, over the 15 to 23 CPU-minutes a corner that its budget gives, so a run gets an hour (doc/failures.rst, "The loop bench outran its time on the widened band table"). In the clean-clone CI run of commit 0edf9e5 it took 965, 928 and 960 s on a less loaded machine.

### Transistor loop and cold start

The transistor loop starts from the preset band and code that its own oscillator points give, with fast low after the operating point, and the logic's counter and lock detector act during the run. The logic's lock flag does not rise within its 72 cycles, because lock needs a 64-cycle window at w ≤ 4 after the slew and, after a preset start, the boost's return after 256 decisions at w = 1. After the run the bench runs the model from the same preset and start with no noise, and the agreement row compares the two slews.

The lock transient of the first loop at tt (schematic, clean-clone CI run of commit a902b3d), drawn by doc/plot_lock.py from the bench's cycle table, a cold start at ÷8 from the model with the RTL in Icarus (`make model MODE=div8`, the logic bench's own tables), drawn by doc/plot_cold_start.py, and the tuning curves of every band from the osc bench of `signoff run --release` on a clean clone of commit 7ab6e9f (drawn by doc/plot_tuning.py, as `make tuning` does):

![lock transient](doc/lock_transient.png)

![cold start](doc/cold_start.png)

![tuning curves](doc/tuning.png)

### Modes and the DAC's switching point

`make modes` runs the transistor loop bench at ÷6 (2.4 GHz) and ÷10 (4.0 GHz) at tt, ss and ff, and twice at ÷8 at tt, once as in CI and once with the reference moved so that the loop settles between LSB fields 7 and 8 of the DAC code, the only place a 32-LSB unit switches (doc/modes.rst, schematic). In the run of commit 2195924 on a clean clone every mode locked at every corner. At ÷6 the settled errors were 3.2, 4.2 and 2.9 ps at tt, ss and ff, the spurs -68.9, -66.3 and -66.4 dBc and the power 3.9, 4.0 and 4.2 mW. At ÷10 they were 3.4, 4.0 and 0.9 ps, -62.4, -65.9 and -68.6 dBc and 6.0, 6.1 and 6.7 mW. The switching-point run moved the reference by -0.057 %, passed between fields 7 and 8 six times in the last 16 cycles and locked with 2.5 ps, -65.6 dBc and 4.74 mW, beside 2.5 ps, -63.8 dBc and 4.74 mW for the ÷8 run at tt. The eight runs took 32 minutes of wall time at `JOBS=6`, beside the two loop runs of the wire-load sweep, and 15 to 17 CPU-minutes each.

The DAC step that scratch runs had read as 1.02 to 2.95 LSB one way and -1.19 to +0.31 LSB the other at the switching point was the trapezoidal rule's undamped ringing in a current read through an ideal source, not the DAC. Gear integration, or the same runs averaged over 5 ns, put both directions within 0.016 LSB of the operating points at tt, ss and ff (doc/failures.rst, "DAC step depends on its direction"), and spice/dac.sp is unchanged.

### Quadrature strobe

clk_q follows clk_i by a quarter period. A line of five current-starved pseudo-differential cells (spice/delay_line.sp) takes the buffer's out and outb, and the strobe logic (rtl/wootick_strobe.sv) locks tap 4's rising edge to tap 0's one period later, so each of cells 1 to 4 delays a quarter period. clk_i is tap 0 and clk_q tap 1, through identical drivers that rise on the tap and fall on the rising edge of the tap's complement. The line's current comes from its own leg of the bias core (nline) through the line DAC (spice/line_dac.sp), whose range bits follow the divide ratio and whose 10-bit binary fine code sits on a base of 500 units. The line detector (spice/line_detector.sp) arbitrates tap 4's rising edge against the one tap 0 edge a reference cycle that the divided clock opens, samples taps 3 and 2 for far and over on the same edge, and retimes the three on the falling reference edge. Every search starts at the minimum delay (code 1023), steps by 64 codes while far, then by 32 codes halving on every reversal of late, and raises qlock after 32 decisions at one LSB with no run of more than four. rtl/README.md has the states and registers.

In the clean-clone CI run of commit ae496e7 (schematic) the nominal line at tt settled near codes 385, 448 and 430 at 2.4, 3.2 and 4.0 GHz, with clk_q's rising edges 90.98°, 90.86° and 90.82° after clk_i's, its falling edges 91.44°, 90.89° and 90.74°, clk_i and clk_q at 50.85 to 51.54 % duty, and a detector offset of +4.24, +2.02 and +1.05 ps (1.0, 0.6 and 0.4 % of a period). The strobe drew 0.494 mW at 3.2 GHz, 0.430 mW of it analog and 0.064 mW the strobe logic's flops and their input cones from OpenSTA. On that run's tables and offsets the model took 58, 58 and 55 decisions from the minimum to qlock, ending within 1.0 % of one period (model). The clk_q edge that follows a code step came early, by up to 15° at 2.4 GHz (76.2° after a 4-code step), because the DAC's switches kick vline, so the rows' means carry it. The run gave no figure at ss, where the line stops at code 0 at 4.0 GHz, or at ff, where the 2.4 GHz run lost its time step (doc/failures.rst). The line with its DAC draws 0.37 mW at tt, 3.2 GHz and code 512 in scratch runs with ideal edges made while it was designed.

The strobe bench (wootick/strobe.py) measures the line's delay against code at five codes for each range from ideal edges, then runs the buffer from antiphase sines, the divider, line DAC, line and detector with the strobe logic in d_cosim for 16 reference cycles at each frequency, started with the skip bit at the code where the table's line is one period. Quadrature and duty are the means over the last four cycles. The model (wootick/strobe_model.py) runs the line edge by edge on the bench's table with the measured offset around the Python copy of the logic, and gives the decisions to qlock from the minimum. The mismatch seeds, the transistor search from the minimum with its agreement, and the jitter estimate are not run, and the bench took 1570 CPU-seconds at tt in the clean-clone CI run of commit ae496e7 against its 15 minutes. signoff/pending lists them with the figures found while designing.

### Loop logic through OpenROAD

`make flow` takes the loop logic through the kit's stock OpenROAD flow (the OpenROAD flow scripts at $FLOW_HOME) for asap7 with the LVT cells, into build/flow. Synthesis reads the RTL with read_slang and maps at the slow corner. The two loop steps stay whole and abc maps the adders, because the flow's own full-adder chains and flattening put early at the head of an 18-bit ripple carry (doc/failures.rst). The core is at 45 % utilisation, about 40 µm square, and the pins follow flow/pins.tcl on M4 and M5: the detector and divider on the left, the DAC and band switches on the right, the register bus below, and the straps and status above. Timing repair sees the slow and fast corners together, with a 10 ps hold margin.

The constraints (flow/constraint.sdc, in ps and fF) clock the logic by the 400 MHz reference. early arrives 1.25 ns after the reference edge, because the detector retimes it on the falling edge. The divided clock and the divider's half-rate clock are timed from the divider's top frequency, 1.1 times the top of band 7 at the fast, hot crossing (6.02 GHz at ff, 105 °C, 0.665 V and R -15 %): div at 906 ps (÷6) and half at 302 ps. No Liberty corner matches that crossing, so both Liberty corners take these periods, and the slow Liberty is the bound that counts. Only the calibration counter's four Gray bits run in the half-rate domain. Each Gray count enters the reference domain under a maximum delay of its own clock's period, and hold and the release of rst_n under 2.5 ns, each without a hold check, because each is captured by a synchroniser.

The flow bench times the routed netlist with its extracted parasitics in OpenSTA, one corner a session, at the kit's slow (SS, 0.63 V, 100 °C) and fast (FF, 0.77 V, 25 °C) Liberty with a 5 % derate early and late on cells and nets, once check_setup has found every path constrained. These corners are wider than the specification's supply range of 0.665 to 0.735 V. The bench prints the worst setup and hold slack at each corner and the detailed router's violation count, and it fails on a missing report or an unparsed line. It times build/flow when that was made from the current logic and flow inputs (their digest is kept in build/flow/inputs.sha256), and otherwise, as under a planted fault, it runs the flow itself on four cores. The flow's `make lvs` fails as installed, so LVS of the logic is not claimed, and no GDS is committed. doc/logic_layout.png shows the routed logic from M2 to M7 (`make layout`, drawn by doc/plot_layout.py).

![logic layout](doc/logic_layout.png)

## Other targets

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | Builds the cosim library, the kit views and the routed logic, then runs the closed-loop bench at one corner (tt, ss or ff) and prints lock, duty cycle, spur and power |
| `make model MODE=div8` | Runs the edge-by-edge model with cocotb driving the logic in Icarus from reset (also div6 and div10), prints the duration of each phase and the lock flag, and draws doc/cold_start.png for div8 |
| `make jitter CORNER=ss` | Runs the model bench at one corner and prints the estimated integrated random jitter, its band and each source's share from the bench's phase-noise profile. At ss it redraws doc/phase_noise.png |
| `make wire2x` | Reruns the osc, duty and model benches at every corner and the loop bench at ss, at the estimated wire loads and at twice them, and writes doc/wire2x.rst (about 1.5 CPU-hours, of which the two loop runs take half) |
| `make crossings` | Runs the osc, duty and model benches at the crossings of the specification's ranges and writes doc/crossings.rst (about 40 CPU-minutes) |
| `make modes` | Runs the transistor loop bench at ÷6 and ÷10 at tt, ss and ff and twice at ÷8 at tt, once as in CI and once with the reference moved so that the loop settles across a DAC unit's switching point, and writes doc/modes.rst (eight runs of 15 to 17 CPU-minutes each, 32 minutes of wall time at `JOBS=6` in the run of commit 2195924) |
| `make tuning` | Draws doc/tuning.png from the osc bench's folders of the last `make signoff` |
| `make flow` | Runs the kit's stock OpenROAD flow (ORFS at $FLOW_HOME) on the loop logic into build/flow, on every core (about 7 minutes on eight) |
| `make layout` | Draws doc/logic_layout.png from build/flow's GDS with the klayout module of $PYTHON_EXE |
| `make record` | Copies the values and table of the last whole `make signoff` into doc/record, with the commit and verdict |

## Benches

| Bench | Cells | Rows | CPU in the CI run |
|---|---|---|---|
| osc | bias band dac ring buffer divider | range_low, range_high, band_overlap, fine_step, msb_monotonic, over 16 mismatch seeds | 118, 97 and 109 s at tt, ss and ff |
| osc_range | the same | range_high_cold, range_low_hot | 15 to 26 s a run, six runs |
| duty | the same | duty, nominal and 16 mismatch seeds | 100, 106 and 107 s |
| divider | the same | divider_top | 26, 28 and 26 s |
| model | every block | lock_time (÷6, ÷8, ÷10), lock_flag, bandwidth and peaking at three noise scales, jitter, bias_jitter, bias_settling, bias_drift, bias_walk, false_alarm | 353, 335 and 350 s |
| loop | every block | lock_typical, lock_corners, spur, agreement, power | 965, 928 and 960 s |
| strobe | bias buffer divider line_dac delay_line line_detector | strobe_quadrature_rise, strobe_quadrature_fall, strobe_duty (nominal near lock at 2.4, 3.2 and 4.0 GHz), strobe_lock (model), strobe_power (tt) | 1570 s at tt (ss and ff stopped early) |
| standby | every block but the logic | standby_power, tt only | 3 s |
| logic | none (no corners) | logic_failures, logic_cases, logic_reset, 29 cases | 58 s once |
| flow | none (no corners) | setup_slack, hold_slack, route_violations | a few seconds of timing on build/flow, whose flow took about seven minutes of the build on eight cores |

The faults rerun their benches after the spec rows: the model bench with the bias fault took 280, 299 and 323 s at tt, ss and ff, the duty bench with the driver fault 93, 111 and 96 s, and the flow bench under each layout fault ran the flow on four cores, in the same run.

Mismatch in the osc and duty benches is delvtrand on every device at 20 mV/√nfin, where a device longer than the minimum 20 nm counts as a series stack of l/20 nm fins (a DAC unit of 128 fins at 1200 nm counts as 7680). That is how the plan sizes the unit stacks. The osc bench also prints the failure rate that the literal rule on nfin alone would give, which is 67 to 82 % of DACs with a negative MSB step.

The osc bench measures oscillator points on the ring and buffer loaded by the divider and the clock-tree root, and takes the DAC's 1024 currents per band from two operating points and each source's steered current, checked against direct operating points within 0.1 LSB. The duty bench finds the band and code for 3.2 GHz on the same circuit and reads the duty cycle of clk_out over four whole periods for the nominal netlist and each seed at the nominal's code. The divider bench measures band 7 at code 1023 as the osc bench does, at 105 °C, 0.665 V and every resistor 15 % low at each corner, and drives the output buffer with two antiphase sines at 1.1 times that frequency, swinging from 0 V to the ring's vring, so that the divider's clock has the buffer's own edges and the loads of the loop deck. At ÷6, ÷8 and ÷10 it counts the clock's rising edges in six periods of div and of divb and in every period of half, after one settling period, and own row divider_top allows no period that differs from its ratio. The model bench measures the band table, the fine slopes near 2.4, 3.2 and 4.0 GHz, the DAC's MSB steps, the detector's offset, noise and metastability window, the tuning chain's noise, settling and drift, and the oscillator's noise sources, then runs the model. It prints the lock flag's time from reset for every seed at ÷6, ÷8 and ÷10 (own row lock_flag, at most 1.6 µs), and bandwidth and peaking at three scales of the oscillator's and the tuning chain's noise, found by a short search so that the rms at the detector is half, once and twice the estimate, because a bang-bang loop's gain goes as the inverse of that rms and the detector's own noise is too small a part of it to move it. The loop bench runs the transistor loop, reads each block's power at its own supply pin over the locked window and adds the logic's power from OpenSTA on the routed netlist with its SPEF (typical Liberty, the reference and divided clocks at 400 MHz and the half-rate clock at 1.6 GHz, early toggling on half the reference cycles, the other inputs static and every internal activity propagated by OpenSTA), and then runs the model from the run's own oscillator points, detector offset, preset and 40 ps start, with no noise, and compares the fixed-weight slew (slope up to the first turn-back and cycle of first crossing). The logic bench closes the model around the RTL in Icarus with tuning tables of its own, 16.5 % band steps, the widest that the tuning plan allows, spread from 0.694 to 1.405 of typical, the range that those tables cover with 3 % margins at both ends, and checks the Python copy of the logic against the RTL on every cycle.

Two planted circuit faults, one logic fault and two layout faults come with the benches they are aimed at. tests/faults/bias_bypass_one_fin.patch draws the nbias filter bypass at one fin, so the bias settles in 8.0, 13.4 and 4.8 µs at tt, ss and ff and lock_time reads 10 µs, the length of the run, at every corner. tests/faults/buffer_driver_two_fins.patch gives the output driver's pmos two fins, so the duty cycle over the nominal and 16 seeds falls to 44.9 to 46.5 % at tt, 43.2 to 45.3 % at ss and 45.8 to 47.2 % at ff. tests/faults/gray_capture_rising.patch captures the Gray count on the rising reference edge, and the logic bench counts 20 failures. tests/faults/route_iterations_cut.patch stops the detailed router after its second iteration, and the route keeps 169 violations. tests/faults/pins_on_m2.patch places the logic's pins on M2 and M3 in place of M4 and M5, and the detailed router leaves two spacing violations between neighbouring pins. On the logic of commit 0edf9e5 it routed clean and stood in signoff/pending as a missed fault, and on the present logic, whose run count is one bit wider, it is caught again, so that row is gone. Whether it is caught depends on where the placer puts those pins, and route_iterations_cut is the layout fault that does not. These are the figures of the --release runs of commits 23cea6f and c0c6b6c, which agree. At ss the oscillator start first failed with the driver fault, so in the CI runs of commits a780ea4 and deb9489 signoff could not count it; a fourth start kick that also sets the buffer's cross-coupled pairs mends that (doc/failures.rst). In the CI run of commit a780ea4 the model bench also stopped on the bias fault at ss and ff, when it went on to measure a loop that had not settled. The model bench now leaves the settled-loop rows without a figure in that case and keeps the lock rows. Two other slips were tried as the layout fault while designing the flow and were not caught, because the flow closed timing in spite of them: the fast corner left out of the flow's corners (hold slack 0.9 ps at the fast Liberty) and the loop steps left off the keep list (setup slack 0.07 ns at the slow Liberty). These were scratch runs of the flow bench on patched copies, on the earlier clock constraints.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and pll.sp, which wires them with the wire loads |
| rtl/ | Loop logic and the d_cosim wrapper (rtl/README.md has the registers, states and vector tables) |
| wootick/ | Measurement code, the edge-by-edge model with its Python copy of the logic, and the benches |
| flow/ | The OpenROAD flow's configuration, constraints (ps), pin plan and timing and power scripts, run by flow/run.sh |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | pytest tests, the cocotb logic bench (tests/cocotb), planted faults (tests/faults) and inputs written here (tests/cases) |
| doc/ | The datasheet and its record (doc/record), the records of attempts at rows out of reach (doc/attempts), design review findings, design failures, the recorded crossings and doubled-wire runs, and the plots with their generators |
