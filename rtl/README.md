# Loop logic

The loop logic is synthesisable SystemVerilog clocked by the 400 MHz reference. It holds the bang-bang loop filter with its adaptive weight and proportional boost, a first-order sigma-delta modulator on the fraction of the code, the DAC and band decoders, a sequencer that calibrates the oscillator by counting the divider's half-rate edges, the lock detector on the divided edges, hold, the strobe logic that sets the quadrature line's code, and an APB3 register block. The clock port is named `ref_clk` because `ref` is a SystemVerilog keyword. The DAC controls, fast, en and lock come from flops, except that the DAC controls and fast show the presets while reset is held.

The adaptive weight follows the algorithm of "A Compact, Low-Power Low-Jitter Digital PLL" (sections "Proposed DPLL Architecture" and "DPLL Adaptive Algorithm"), and the half-MSB decoding follows its section "DPLL Circuit Implementation".

| File | Module | Function |
|---|---|---|
| wootick_logic.sv | wootick_logic | Top level, loop state, output registers, reset and preset loading |
| wootick_sequencer.sv | wootick_sequencer | States, band search, frequency step, acquisition watchdog, lock detector, hold |
| wootick_registers.sv | wootick_registers | APB3 slave, straps as reset values |
| wootick_edge_counter.sv | wootick_edge_counter | Gray counter of one clock's edges, its capture into the reference domain and, for a short counter, the running total |
| wootick_loop_step.sv | wootick_loop_step | Next loop state for one value of the decision |
| wootick_gain_adapt.sv | wootick_gain_adapt | Weight adaptation and KR boost |
| wootick_loop_filter.sv | wootick_loop_filter | Integral and proportional paths with saturation |
| wootick_sigma_delta.sv | wootick_sigma_delta | First-order sigma-delta on the code fraction |
| wootick_dac_decoder.sv | wootick_dac_decoder | Code to thermometer units, binary sources and half-MSB sources |
| wootick_band_decoder.sv | wootick_band_decoder | Band to thermometer legs |
| wootick_reset_sync.sv | wootick_reset_sync | Two-flop release of rst_n |
| wootick_synchroniser.sv | wootick_synchroniser | Two-flop synchroniser of the hold pin |
| wootick_strobe.sv | wootick_strobe | Search, tracking and hold of the strobe line's code |
| wootick_cosim.sv | wootick_cosim | Single-vector wrapper for d_cosim |
| wootick_strobe_cosim.sv | wootick_strobe_cosim | Single-vector wrapper of the strobe logic alone for d_cosim |
| cosim/verilator_shim.cpp | | d_cosim shim for vectors wider than 32 bits |

## Ports of wootick_logic

| Port | Direction | Bits | Description |
|---|---|---|---|
| ref_clk | in | 1 | 400 MHz reference |
| rst_n | in | 1 | Asynchronous reset, active low |
| early | in | 1 | Detector decision, retimed on the falling edge, 1 when the oscillator must slow down |
| div | in | 1 | Divided clock, its own clock domain |
| half | in | 1 | Half-rate clock from the divider's ÷2 stage, its own clock domain |
| hold | in | 1 | Hold request, asynchronous |
| preset_skip .. div_sel | in | 36 | Straps, the reset values of the registers (see Registers) |
| late | in | 1 | Line detector, tap 4 low at tap 0's edge (the line is longer than a period), retimed on the falling edge |
| far | in | 1 | Line detector, tap 3 low (the delay lies outside 2/3 to 4/3 of a period), retimed on the falling edge |
| over | in | 1 | Line detector, tap 2 high (the delay lies between one and two periods), retimed on the falling edge |
| strobe_enable, strobe_skip, strobe_code | in | 1, 1, 10 | Straps, the reset values of the strobe register |
| psel, penable, pwrite | in | 1 each | APB3 control |
| paddr | in | 8 | APB3 byte address |
| pwdata | in | 32 | APB3 write data |
| prdata | out | 32 | APB3 read data, 0 unless a read is selected |
| pready | out | 1 | Always 1 |
| pslverr | out | 1 | Access to an unmapped address or a write to status |
| t | out | 31 | DAC thermometer units |
| l | out | 5 | DAC binary sources |
| h0, h1 | out | 1 each | DAC half-MSB sources |
| g | out | 7 (7:1) | Band legs |
| s0, s1 | out | 1 each | Divider select (00 for ÷6, 01 for ÷8, 10 for ÷10) |
| fast | out | 1 | Bypass of the bias filter resistor |
| en | out | 1 | Enable of the bias, straight from the control.enable flop |
| lock | out | 1 | Lock flag |
| dac_code | out | 10 | Integer code after the sigma-delta, as decoded onto the DAC |
| acc_code | out | 10 | Integer part of the accumulator |
| weight_exp | out | 4 | Weight exponent of the last decision |
| r | out | 2 | Line DAC range bits (00 for ÷6, 01 for ÷8, 10 for ÷10) |
| c | out | 10 | Line DAC fine code, 1023 for the minimum delay |
| qlock | out | 1 | Strobe lock |
| strobe_state | out | 3 | Strobe state |

## Sequencer

After reset the sequencer waits for the bias, picks the band by counting half-rate edges, sets the fine code by counting again, acquires phase with the adaptive weight, and reports lock once the weight has settled, the KR boost is off and a 64-cycle count of divided edges is exact. The half-rate clock gives ratio/2 edges a reference cycle (3, 4 and 5 at ÷6, ÷8 and ÷10), so a calibration count over N cycles expects N·ratio/2 edges. A capture can err by one edge, so the half-rate count serves calibration only, and every lock, loss-of-lock and hold judgement counts divided edges.

| State | Code | fast | Action | Leaves for |
|---|---|---|---|---|
| off | 0 | 1 | control.enable and en low, acc and band frozen, fast high so that the filtered nbias discharges through the bypass and not through the filter resistor | bias when enable rises |
| bias | 1 | 1 | 64 cycles (160 ns) for the bias to settle, which takes 140 ns at worst (ss, and ss at 0 °C with R +15 %), with the preset band and code shown when the skip bit is set | search, or acquire at the presets with the skip bit |
| search | 2 | 1 | Band search, or 11 edges of settling after a retry moves the band | step |
| step | 3 | 1 for 11 edges, then 0 | Range check at band 0 or 7, counts at codes 256 and 768, division | acquire, search on a retry, or fail |
| acquire | 4 | 0 | Loop runs from the stepped acc at the acquisition weight, or from the presets after a preset start, under the watchdog | track when lock is judged, search on a false lock or a watchdog move, hold, fail |
| track | 5 | 0 | Loop runs, lock set | search on a count error or on the swing of acc, hold |
| hold | 6 | 0 | acc, weight, KR and band frozen, sigma-delta running | acquire on release |
| fail | 7 | 0 | Calibration failure, error bit set, acc on a rail or at the last code counted | a restart, or off |

Every calibration count is taken over a window that opens 11 edges after the code or band changed. The count reads its counter 2.5 cycles late (see Timing), so the oscillator is given 8 cycles to settle before the first edge that is counted. Fast stays high after every band change of the band search, a retry or a watchdog move and falls on the edge that opens the next count window, so the legs switch and settle on the fast filter.

### Band search

The band is found by successive approximation over its three bits. Each decision counts the lower band of the boundary under test at code 848 and keeps the upper half when the count is below the number of edges expected. The first two decisions (band 3, then band 1 or 5) count at least 64 expected edges, and the last one (band 0, 2, 4 or 6) counts for 32 cycles.

| Ratio | First two counts | Last count | Search |
|---|---|---|---|
| ÷6 | 22 cycles, 66 edges | 32 cycles, 96 edges | 109 cycles |
| ÷8 | 16 cycles, 64 edges | 32 cycles, 128 edges | 97 cycles |
| ÷10 | 13 cycles, 65 edges | 32 cycles, 160 edges | 91 cycles |

With the fine range at 23 % of the band frequency, bands 12 to 16.5 % apart overlap from code 534 to 734 of the lower band up to code 1023, and the centres of the overlap lie at codes 773 to 877. An exact read errs only towards keeping the lower band, for a target up to one edge above the frequency at the count code, and a metastable capture adds up to one edge either way. The count code therefore lies below the centre. At code 848 a band step of 16.5 % leaves 2.2 % above the next band's bottom and 3.3 % below the band's own top, against 1.56 and 3.1 % for a 64-edge decision, and a 12 % step leaves 6.3 and 3.3 %. The LSB field of code 848 is 16, away from a unit switching point. No fixed band step is assumed anywhere.

### Frequency step

When the band found is 0, code 0 is counted over 32 cycles first, and a count above the expected E = 16·ratio edges is a failure. When it is 7, code 1023 is counted, and a count below E is a failure. The step then counts c1 at code 256 and c2 at code 768 over 32 cycles each and sets, in fraction units,

acc = 256·256 + (E - c1)·2^17 / (c2 - c1),

which interpolates the code whose count is E. The quotient is formed by restoring division over 18 cycles, one quotient bit a cycle, and truncates toward code 256. The step takes 104 cycles, and 147 at band 0 or 7.

A result between the rails starts acquisition, however close to a rail it lies. One edge of a count is about 30 to 50 codes of a band, so such a result does not show on which side of the rail the target lies, and the watchdog takes the rare target that lies beyond it. The step is retried in the neighbouring band only when one of the following holds and that band exists:

- the result is on or beyond a rail (0 or 1023.0),
- c2 > c1 and |E - c1| ≥ 2·(c2 - c1), so the target lies more than 1024 codes from code 256.

Such results come from a band search misled by a bias that is still settling, which ends one band off. A retry moves the band one step toward the target and starts the step again as at the end of the band search, with the range check at band 0 or 7. The state shows search for 11 edges while the band changes and settles, and the step then begins as after the band search. At most two retries follow a band search, and all of them go in the direction of the first.

At band 0 or 7 the range check has already placed the target within a count of the outer rail, so a result on or beyond that rail loads the rail and starts acquisition. The step fails when c2 ≤ c1, when |E - c1| ≥ 2·(c2 - c1) and no retry is allowed, or when the result lies on or beyond a rail that no retry may cross and that is not the outer rail of band 0 or 7. A target outside the range fails the range check. A failure sets the error bit and state fail, and lock is never reported until calibration is started again.

### Acquisition watchdog

An acquisition that neither locks nor settles gets one more calibration, and a second such event ends in fail with the error bit. The events are the three below. The allowance is renewed at every start of calibration (reset, restart, a rising enable, a preset start and a loss of lock in track) and on release from hold, so a calibration or a release ends in lock or in fail within two acquisitions.

| Event | Action the first time |
|---|---|
| acc on a rail (code 0 or 1023.0 exactly) for 256 consecutive decisions | the step again in the band beyond that rail |
| no lock within 1024 cycles of the start of acquisition | the step again in the band above when acc lies in the upper half of the codes, and in the band below otherwise |
| a false lock, a settled window whose count is not exactly 64 | the band search again |

A move with no band on its side fails at once. A watchdog move counts as the first retry of its step, so the step that follows can retry once more in the same direction and never back. A reachable target d LSB inside a rail holds acc on the rail for up to about 2200/d decisions, while the phase slews at the small frequency margin that the rail leaves. In the model a target 8 LSB inside band 0's bottom rested for 242 decisions at most and one 18 LSB inside for 114, and both locked every time. A target within a few LSB of either end of the range can't be pulled in reliably. Every target within 1 LSB of an end ended in fail, and so did a quarter to a half of those 3 LSB inside, while the range leaves every target at least 3 % (about 130 LSB) from its ends. Targets up to 0.1 % beyond either end passed the range check, and the watchdog failed them 590 to 900 cycles after reset. At 0.2 % beyond the timeout failed them at 1360 cycles.

### Lock

In acquire and track the divided edges are counted over 64-cycle windows, the first one opening on entry. In acquire a window opens again on every edge at which the weight is above 4 (weight_exp > 2), so a window closes only after 64 edges at w ≤ 4. A window that closes with exactly 64 edges qualifies the acquisition, and lock is set on the first edge at which the acquisition is qualified and the KR boost is off. The boost's return of 64 decisions at w ≤ 2 thus runs alongside the window, and a boost that fires after the weight has settled delays the flag by no more than its return. A wrong count at the close of a window is a false lock. The windows keep running while the boost is on, and each of them must be exact again.

Calibration takes 2 + 64 + 97 + 104 = 267 edges at ÷8 from the release of reset (reset synchroniser, bias, search, step), 279 at ÷6 and 261 at ÷10, and 43 edges more at band 0 or 7. The figures in the rest of this section and its tables come from the logic with an 80-cycle bias wait and without the opening hold (see Acquisition), 16 edges later throughout. In 180 model cold starts on the synthetic tables (three spreads, 20 seeds each, at ÷6, ÷8 and ÷10), the flag first rose 445 to 585 cycles (1.11 to 1.46 µs) after reset, and acquisition to the flag took 136 to 268 cycles.

| Model cold starts, synthetic tables, 16.5 % band steps, 8 seeds (wootick.model.cold_lock_time) | ÷6 | ÷8 | ÷10 |
|---|---|---|---|
| Lock flag, spread 0.694 | 1.12 to 1.23 µs | 1.23 to 1.30 µs | 1.30 to 1.38 µs |
| Lock flag, spread 1.0 | 1.22 to 1.32 µs | 1.22 to 1.31 µs | 1.23 to 1.30 µs |
| Lock flag, spread 1.405 | 1.18 to 1.30 µs | 1.22 to 1.32 µs | 1.12 to 1.23 µs |
| Phase within 5 ps, worst | 1.12 µs | 1.13 µs | 1.17 µs |

With band steps of 12 and 15 % (spreads 0.85 to 1.3, 12 seeds each) the flag rose within 596 cycles, except where 4.0 GHz lies above band 7 and calibration fails.

The table below is the model bench's lock run (wootick.model.cold_lock_time, 4000 cycles, seeds 1 to 4, oscillator noise scaled to each ratio) on the parameters that the model bench takes from the schematic blocks at tt, ss and ff. The lock time is the later of the noiseless run's phase within 5 ps to the end and the noisy run's 16-edge mean within 5 ps for 400 edges. Over seeds 1 to 32 the flag rose within 1.53 µs in all 288 runs.

| Model, schematic blocks' parameters, seeds 1 to 4 | ÷6 | ÷8 | ÷10 |
|---|---|---|---|
| Lock flag, tt | 1.24 to 1.36 µs | 1.28 to 1.37 µs | 1.33 to 1.50 µs |
| Lock flag, ss | 1.16 to 1.26 µs | 1.26 to 1.32 µs | 1.37 to 1.48 µs |
| Lock flag, ff | 1.09 to 1.16 µs | 1.27 to 1.45 µs | 1.34 to 1.48 µs |
| Lock time, worst of tt, ss and ff | 1.01 µs | 1.21 µs | 1.22 µs |

In these runs acquisition begins 280 cycles into the run at ÷8, 292 at ÷6 and 317 at ÷10, where 4.0 GHz lies in band 7 at every corner and the range check adds its 43 cycles. The weight first falls to 4 or below 47 to 154 cycles into the acquisition. The window then closes after 64 cycles, but a settled loop at these corners still raises w to 8 now and then, and up to four such restarts cost up to 95 cycles more. At ÷10 the frequency error left in acc when w first reaches 1 makes a run of about 24 equal decisions near cycle 200 of the acquisition, which restarts the window and switches the boost on, so three of the four seeds at tt flag at about 600 cycles.

### Loss of lock

In track the windows follow one another, and any window whose count is not exactly 64 is a loss of lock. Counts alone miss a loop that swings by up to a divided period, so track also drops lock on the swing of acc. Over each lock window the sequencer keeps the highest and the lowest integer part of acc it has seen, and lock falls on the first edge in track at which the two lie more than 16 LSB apart. Both restart with every lock window, in acquire as well, so the window that track inherits holds only decisions at w ≤ 4. A decision moves acc by KI·w LSB, w/128 at the settled gain, so a settled loop would have to stay near w = 32 for most of a window to swing by 16 LSB. With the gain register written to 15, KI is clamped to 16 and every decision moves acc by 16 LSB or more.

A loss of lock reruns the band search under a running PHY, so every rule must leave at least ten years between false alarms at twice the estimated rms at the detector, from a tail fit of the model. The earlier logic also dropped lock after 384 decisions in track without a run of at most four equal decisions. By its own tail fit that rule fired about once in 3·10^11 decisions at twice the rms, about every 12 minutes at 400 MHz, and it caught no case that the swing of acc misses, so it was removed.

With both gain registers written to 15 in lock (preset start, the write 200 cycles after lock, 104 model runs at ÷6, ÷8 and ÷10 on tt, ss, ff and the three spreads, seeds 1 to 6, logic without the swing rule), counts dropped lock in 55 runs, 86 to 376 cycles after the write, where the phase swung by 2.3 to 2.7 ns. In the other 49 the counts stayed exact while the phase swung by 0.9 to 2.4 ns, and only the earlier sign-history rule dropped lock, 366 to 631 cycles after the write. The accumulator tells such a loop from a settled one within a few cycles.

| Model runs of the logic with the sign-history rule (wootick.model with the copy) | Widest swing of acc's integer part over a lock window in track |
|---|---|
| Schematic blocks' parameters at tt, ss and ff, each: the model bench's lock runs, noise-scale search, transfer records (phase modulation) at half, the estimate and twice the rms at the detector, rejection records (frequency modulation), jitter records, cold starts of 24 000 cycles in each mode (6 noisy seeds, 2 noiseless), noiseless preset starts of 100 000 cycles, a release after an 80 000-cycle hold and 2^19 cycles at twice the rms in each mode, about 75 million decisions in track | 2 LSB at each corner, in records at the estimate and at twice the rms, 1 LSB at half the rms and 0 LSB without noise. No loss of lock |
| The same runs on the synthetic tables, spreads 0.694, 1.0 and 1.405 | 2 LSB, no loss of lock |
| Both gain registers written to 15 in lock, the 104 runs above | Lock fell on the swing 2 to 5 cycles after the write in every run, with 17 to 65 LSB seen |
| The same 104 runs with the swing rule taken out | 64 to 1023 LSB in each of the 304 whole windows in track after the write |

The sign-history rule never dropped lock in the settled records and fell later than the swing after every write, so the first three rows hold for this logic as well. The limit is thus 8 times the widest settled swing and a quarter of the narrowest window after the write. In the logic bench of the clean-clone CI run of commit 9d3621f, on the model's synthetic tables, gains_high_in_lock drops lock 7 cycles after the write, long_lock_skew keeps lock over its 20 000 cycles, and loss_of_lock and divider_write pass. With the earlier logic, loss_of_lock fell 55 cycles after its disturbance and divider_write 4 cycles after its write, both on a count, which the removal of the sign history does not touch; the bench does not print those two delays. The copy test's runs of five and of four equal decisions in track keep lock.

A loss of lock clears lock, raises the loss-of-lock count (saturating at 255) and runs the band search again with fast high. Otherwise lock is cleared only by a start of calibration, by control.enable going low and on release from hold.

Once lock is set the band stays as it is through track and hold, so acc follows supply and temperature only within that band's fine range. A larger temperature change after calibration, such as a large part of the 0 to 105 °C range, drives acc to a rail. The watchdog acts in acquire only, so in track the code rests on the rail while the phase slips, a count goes wrong, lock falls and the band search runs again. A write of control.restart calibrates again at the present temperature.

### Hold

Hold is requested by the hold pin (through two flops) or by control.hold, and is taken in acquire or track. A request during calibration takes effect when acquisition begins. The detector is ignored, acc, the weight, the KR boost and the band stay frozen, and the sigma-delta keeps running on the frozen acc, so the DAC shows acc without its proportional part. Lock keeps its value. Counts are judged over 1024-cycle windows, and a count outside 1022 to 1026 only sets the hold count miss bit. The miss bit is cleared on entry to hold and on every start of calibration. On release the state goes to acquire at the acquisition weight, keeping acc and band, and lock is judged again. The watchdog starts again with its timer, its rail count and its allowance of one more calibration, because the phase after a long hold is unrelated to the one before.

A hold that follows lock closely also sees the walk that the leakage of the bias filter leaves once fast falls, which must stay within 4 LSB. In the logic bench case hold_after_lock_walk (cold start at ÷8 on the synthetic tables, a hold of 80 000 cycles from 50 cycles after the flag, the model's walk set to -4 LSB with the filter's time constant at ss, 27.5 µs) the ring moved by 4.6 LSB during the hold, kick and walk together, no count missed, and lock rose again 224 cycles after the release without a band search (logic bench of the clean-clone CI run of commit 9d3621f).

### Restart and preset start

control.enable drives en, the enable of the bias, so with enable low the bias, band mirror, DAC and ring are off. Lock falls on the edge after enable goes low, and the sequencer waits in off with fast high.

A write to presets, a write to control that changes div_sel or sets restart, and a rising control.enable start calibration again. The error and miss bits and lock are cleared. A restart starts the band search at once. A rising enable first waits the 64 cycles of the bias with fast high, because the bias starts from zero, and a restart during that wait lets it run to its end.

With the skip bit set, reset and a restart go straight to acquire at the preset band and code with fast low. The first decision after reset is then taken on the third rising edge after rst_n goes high. Adaptation is off for the first preset_adapt_off decisions, so the weight stays at its preset. The transistor loop bench uses this start from reset. A rising enable with the skip bit waits the bias as well, showing the preset band and code from the first cycle of the wait so that the legs switch while fast is high, and acquires at the presets when the wait ends. Without the wait the bias recovered through the slow filter, and the first window could end in a false lock (design review item 38, flag 738 to 774 cycles after enable). In the logic bench case preset_start_enable (clean-clone CI run of commit 9d3621f) the flag rose 579 cycles after enable, most of them the 256 decisions at w = 1 that the boost of a preset start takes to return.

## Strobe logic

wootick_strobe sets the fine code c and the range bits r of the line DAC so that the four cells of the strobe line span one output period. It runs in the reference domain beside the loop logic and leaves reset through the same synchroniser. The line detector retimes late, far and over on the falling reference edge, so the strobe samples them on the rising edge without a synchroniser and takes one decision a reference cycle. Every output comes from a flop. A larger code gives more current and a shorter delay, and code 1023 is the minimum delay.

The strobe follows the PLL through three signals of the loop logic, all of them flops: the lock flag, the sequencer's hold state and the registers' restart pulse (a presets write, the restart bit, or a control write that changes div_sel). It runs while control.enable and the enable bit of the strobe register are both set.

| State | Code | c | qlock | Action | Leaves for |
|---|---|---|---|---|---|
| off | 0 | 1023 | 0 | r follows div_sel | wait when enabled |
| wait | 1 | 1023, or the preset with the skip bit | 0 | r follows div_sel | coarse when lock is high and the sequencer is not in hold, or near at the preset with the skip bit. The decision count is cleared |
| coarse | 2 | steps of 64 | 0 | While far is high, c rises by 64 with over high (the line is too long) and falls by 64 with over low | near on the first decision with far low |
| near | 3 | halving steps | 0 | The step starts at 32 in the direction of late (late high, c up) and halves on every reversal of late, down to one LSB | coarse on far, track after 32 decisions at one LSB with no run of more than four equal decisions |
| track | 4 | single steps | 1 | After each group of three decisions, one LSB in the direction of their majority | coarse from code 1023 on far, with qlock low and the count cleared |
| hold | 5 | frozen | kept | Every register frozen while the sequencer is in hold | resume on the release |
| resume | 6 | frozen | 0 | Waits for the lock flag, which the sequencer clears at the release | the state held, on the lock flag's rise |

Saturation clamps c at 0 and 1023. The decision that leaves coarse already steps by 32, and a far decision in near steps by 64 on the same edge. A run of five equal decisions at one LSB restarts the count of 32. The decision count runs on over steps between coarse and near and stops in hold and resume. The count of 32 starts again on every entry to near and on resume, which also starts the majority group afresh. On release from a hold in track, tracking resumes from the held code without a search, and qlock rises again on the same edge as the state. A hold during the search resumes the search with its step.

The restart pulse returns the strobe to wait from every state but off, with c at 1023 and qlock low. A low lock flag in coarse, near or track does the same, which covers a loss of lock in track by count or by the swing of acc, a calibration failure and every other fall of the flag outside hold. The flag's fall at a hold release happens in hold and is no restart. A low control.enable or strobe enable bit goes to off on the next edge.

| Constant | Value | Reason |
|---|---|---|
| MinimumDelay | 1023 | Every search starts at the minimum delay, between a third of a period and one period, because a line started long can lock near two periods |
| CoarseStep | 64 | At most an eighth of a period, so that the coarse search cannot step over the near band |
| NearStep | 32 | About a sixteenth of a period |
| PresetFloor | 384 | A preset below it is raised to it, so that a preset start lies at most a third of a period above the minimum delay. The line reaches a third of a period above its minimum at code 313 at worst (tt, ÷6, schematic tables of the line while designing), so 384 leaves a margin |
| LockDecisions, RunLast | 32, 4 | qlock after 32 decisions at one LSB with no run longer than four |
| GroupLast | 2 | Groups of three decisions in track |
| DecisionsMax | 4095 | The decision count saturates |

The decision on an edge must see the line at a code set two edges earlier or later. A noiseless line at one LSB dithers with runs of 2L - 1 equal decisions when the decision on edge k sees the code set on edge k - L, so at L = 3 its runs of five never let qlock rise. In tests/tb/tb_strobe_copy.sv, on a noiseless line whose delay runs from half a period at code 1023 to 2.4 periods at code 0 (scaled by 0.8, 1.0 and 1.6, every mode), qlock rose 42 to 48 decisions after the search's start at L = 1 and 55 to 60 at L = 2.

With the skip bit set, wait shows the preset code, so the line has settled there when the search starts in near. Otherwise the first decisions of the search would still see code 1023.

## Registers

The APB3 slave runs in the reference domain with no wait states. Straps give the reset values, so the logic runs from reset with no bus access. A field follows its strap until its register is first written, after which the written value holds until reset.

| Address | Name | Bits | Field | Reset |
|---|---|---|---|---|
| 0x00 | control | 0 | enable | 1 |
| | | 2:1 | div_sel | strap div_sel |
| | | 3 | hold | 0 |
| | | 4 | restart, reads 0 | 0 |
| 0x04 | gains | 3:0 | ki exponent, KI = 2^(ki-8) | strap preset_ki |
| | | 7:4 | kr exponent, KR = 2^(kr-8) | strap preset_kr |
| 0x08 | presets | 9:0 | code | strap preset_code |
| | | 12:10 | band | strap preset_band |
| | | 16:13 | weight exponent, w = 2^e, above 8 taken as 8 | strap preset_weight |
| | | 24:17 | adapt_off, decisions with adaptation off | strap preset_adapt_off |
| | | 25 | skip | strap preset_skip |
| 0x0C | status, read only | 2:0 | state | |
| | | 5:3 | band | |
| | | 15:6 | dac code | |
| | | 19:16 | weight exponent | |
| | | 20 | lock | |
| | | 21 | error | |
| | | 22 | hold count miss | |
| | | 31:24 | loss-of-lock count, saturating | |
| 0x10 | strobe | 0 | enable | strap strobe_enable |
| | | 1 | skip | strap strobe_skip |
| | | 11:2 | preset code, raised to 384 when it lies below | strap strobe_code |
| 0x14 | strobe status, read only | 9:0 | code c | |
| | | 10 | qlock | |
| | | 13:11 | state | |
| | | 15:14 | range r | |
| | | 27:16 | decisions since the search's start, saturating at 4095 | |

The settled loop uses KI = 1/128 (ki = 1) and KR = 1/4 (kr = 6). Exponents above 12 are taken as 12. A write to the strobe register restarts the strobe only by clearing its enable bit, so a new preset or skip bit takes effect at the next start. Addresses from 0x18 up are unmapped.

## Timing

| Path | Latency or window |
|---|---|
| Detector decision at edge k to DAC | sampled at edge k+1, DAC registers updated on edge k+1 |
| Code or band set by the sequencer | DAC registers and band legs updated on the same edge |
| Divided edges to count | 12-bit Gray counter in the div domain, captured on the falling reference edge, then two rising-edge flops |
| Half-rate edges to count | 4-bit Gray counter in the half domain, captured and synchronised as the divided count, then added into a 9-bit total |
| Count read at edge e | edges up to the falling edge before edge e-2, for both counts |
| Count window opened at edge a, closed at edge b | edges between 2.5 cycles before a and 2.5 cycles before b, exactly b - a cycles |
| hold pin | sampled on two edges, acted on at the third |
| APB write ending on edge e | register written on edge e, en following control.enable on edge e, restart and enable acted on at edge e+1 |
| rst_n release | two edges of synchroniser, first decision on the third |
| late, far and over at edge k | sampled at edge k, c and qlock updated on edge k |
| Lock flag, hold state or restart pulse changed on edge k | strobe acts on edge k+1 |

Because `early` arrives only half a cycle before the edge, the next state for both values of the decision is computed from the registers by two copies of wootick_loop_step, and `early` drives only the final select in front of the flops. The sequencer and the open-loop path (a third sigma-delta and decoder) never depend on `early`.

In lock the divided edges coincide with rising reference edges, so the Gray counters are captured on the falling edge, half a period away, and a locked count is exact whatever the jitter. Away from lock the capture flop can go metastable, and the Gray code limits the error to one count. In each clock's domain a binary register runs one edge ahead of the Gray register, so the Gray count is exact and the domain's only path is its incrementer. The counters count from the release of rst_n, which is not synchronised, because a release on an edge can only leave the count an edge or two off long before any window opens. The synchronising flops are cleared until the reset release has passed the reset synchroniser.

The half-rate counter is 4 bits wide, because the divider's top frequency of about 7 GHz gives at most 9 half-rate edges between two reads, and the difference of two reads stays unambiguous up to 14 edges with a metastable read. The reference domain adds these differences into a 9-bit total, which holds the 280 edges of a 32-cycle window at 3.5 GHz. The half domain then holds a 4-bit incrementer alone. The divided counter is 12 bits wide, for the 1024-cycle windows of hold.

## Reset and presets

`rst_n` is asynchronous and active low, and its release passes two flops. While the release has not passed them, every rising edge of `ref_clk` reloads the loop and sequencer state from the registers. The accumulator takes the preset code with a zero fraction and the weight takes its preset. The sequencer takes off, bias or acquire (with the skip bit).

The accumulator and the DAC output flops carry no reset. Until the release has passed the synchroniser, the DAC and band outputs, dac_code, acc_code, weight_exp and fast show the decoded presets combinationally, so every output is known as soon as rst_n is asserted, before any edge of `ref_clk`, and the oscillator starts at its preset frequency while vbp settles. The other flops are cleared by `rst_n`.

## Loop filter

The accumulator and the code are unsigned with 8 fraction bits and lie between 0 and 1023.0 (1023·256 in fraction units). With s = +1 for early = 0 and s = -1 for early = 1, each decision performs the steps below in order, and the step uses the weight and KR that the same decision has just produced.

1. Update the weight exponent e and the KR boost as in the next table.
2. acc = sat(acc + s·2^(ki + e)) in fraction units, which is acc + s·KI·w.
3. code = sat(acc + s·2^(kr + boost + e)) in fraction units, using the new acc.
4. The fraction of code is added to an 8-bit residue. The carry adds one LSB to the integer part, which is limited to 1023, and the DAC sees that integer.

Saturation clamps at 0 and 1023.0 and never wraps, because a wrap would be a 16 % frequency jump. Outside acquire and track the residue keeps running on the fraction of acc.

| Condition for a decision | Weight exponent | Run count | Doublings | Boost |
|---|---|---|---|---|
| Adaptation off (decision number below adapt_off) | preset | 0 | 0 | off |
| Sign differs from the previous decision | e - 1, not below 0, and kept over the opening decisions | 1 | 0 | kept |
| Same sign, run count was 8 (9 equal signs) | e + 1, not above 8 | 0 | +1, up to 3, kept in the opening slew at w = 256 | on when doublings reach 3 |
| Same sign otherwise | kept | +1 | kept | kept |

A run of 9 equal signs counts as a doubling even when the weight is already at 256, except in the slew that opens an acquisition at the acquisition weight. Until the weight of such an acquisition first falls below 64, a run at w = 256 leaves the doublings unchanged and never switches the boost on. The slew overshoots, and its weight returns to 256 after the first sign changes, so ending the exemption at the first sign change let the boost switch on in most cold starts. The boost returns to off on the Nth decision at a low weight counted since it was last switched on, and that decision already steps with the register KR. In an acquisition that starts at the acquisition weight N is 64 and decisions at w ≤ 2 count, and after a preset start N is 256 and only decisions at w = 1 count. The decisions need not be consecutive, because a settled loop still doubles w for a few decisions every hundred or so, and a long run at a low weight is then rarely reached. Lock waits for the boost to return. The first decision of an acquisition has no predecessor and never counts as a sign change. Over the first eight decisions of an acquisition at the acquisition weight (the opening decisions) a sign change keeps the weight. The sign history is kept while adaptation is off, so the first adaptive decision can halve the weight, but the count of equal signs starts again at that decision.

### Acquisition

Acquisition after the frequency step, after a loss of lock (through the band search and the step), after a watchdog move and on release from hold starts at the acquisition weight w = 256 with adaptation on from the first decision. The preset start keeps the preset weight, adapt_off and the boost return of 256 decisions, so the transistor loop bench sees the loop it was built for.

The first three rules below were chosen with the edge model and the logic copy on synthetic tables at three spreads, ÷6, ÷8 and ÷10, 12 seeds each, then checked in the logic bench. The frequency step leaves a random phase error of up to half a reference period and a frequency error of up to about 1.5 %, and pulling that phase in from a start at w = 32 took three doublings in a row and switched the boost on in nearly every cold start. The fourth and fifth were chosen with the model bench's lock run (seeds 1 to 32) on the parameters of the schematic blocks at tt, ss and ff, where the noise walks the settled phase slowly and a settled loop at the estimated noise spends 58 to 61 % of its decisions at w = 1, 29 to 31 % at w = 2, 10 % at w = 4 and 0.7 to 0.8 % at w = 8 (÷8 settled records). With a window at w ≤ 2 and a return counted at w = 1, as first built, the flag came at 1.13 to 2.40 µs over seeds 1 to 4, and at up to 3.24 µs over seeds 1 to 32, 77 of 288 runs later than 1.6 µs. The last row is a rule of track, chosen as described under Loss of lock.

| Rule | Reason |
|---|---|
| Start at w = 256 | Starts at 64, 128 and 256 gave cold-start and hold-release lock times within the seed scatter of each other, so w_max is 256. |
| The opening slew at w = 256 does not count towards the boost until w first falls below 64 | With KR doubled, the frequency error that the slew leaves in acc decays about half as fast, because that decay has a time constant near KR/KI decisions, and lock must then wait for the boost to return. The boost still switches on when the weight later doubles three times in a row. |
| The boost returns after 64 decisions | Lock waits for the return, and 256 decisions at w = 1 alone would take 0.64 µs of the lock budget. At w = 1 the loop is already settled, and 64 equals the lock window. In the model the settled phase error, the phase lock time and the boost after lock were unchanged, and lock was never lost. |
| The lock window restarts while w is above 4, not above 2 | Restarting at w = 4, a window restarted up to 13 times after the phase had settled (tt, ÷6, seed 2). Restarting above 4, the worst flag over seeds 1 to 32 fell from 3.24 to 1.66 µs with the return at w = 1, and to 1.53 µs with the return below. The 16-edge mean of the phase stayed within 6.0 ps over the 400 cycles after every first rise (324 runs, seeds 1 to 12). It passed 5 ps in 4 of them, all at tt, as the settled loops of those seeds also do later in the run (up to 5.4 ps between cycles 1000 and 4000). A window at w ≤ 8 gave the same worst flag, 1.50 µs over seeds 1 to 4. |
| In an acquisition at the acquisition weight, decisions at w ≤ 2 count towards the boost's return | 64 decisions at w = 1 took about 110 cycles of a settled loop, and about 75 when w = 2 counts as well. With the window above, the worst flag over seeds 1 to 4 fell from 1.66 to 1.50 µs, and with the window at w ≤ 2 it stayed at 2.01 µs. The boost is then on for 15.6 % of the settled record at tt instead of 19.5 %, and bandwidth and peaking at the estimated noise moved from 14.24 MHz and 1.26 dB to 14.21 MHz and 1.28 dB, at twice the rms from 10.95 MHz and 1.01 dB to 10.29 MHz and 1.14 dB, and at half the rms from 18.62 MHz and 1.31 dB to 18.54 MHz and 1.38 dB. The bias-chain share of the jitter through the measured rejection went from 1.17 to 1.19 ps. The preset start keeps 256 decisions at w = 1, so the transistor loop bench and the kr_boost case see a return of 256 decisions at w = 1. |
| The weight holds over the eight opening decisions | The frequency step leaves the phase anywhere within half a reference period. Near half a period the detector's sign flips as the phase crosses the wrap, and halving w on those flips took it from 256 to 32 within a few decisions, so the loop then slewed up to 1.25 ns at w = 8 to 32, the doublings on the way switched the boost on, and the flag came at 1.63 µs (ss, ÷6, seed 4, model bench of commit 7cb5959's clean-clone CI run). Held over eight decisions, the slew runs at w = 256 whichever way it goes. Model lock runs on the parameters of the schematic blocks (scratch runs while designing, seeds 1 to 32 at ÷6, ÷8 and ÷10): with the hold alone the worst flag at ss, ÷6 fell from 1.68 to 1.49 µs over seeds 1 to 64, but one run of 32 at ff with R and C +15 % at ÷10 still came at 1.62 µs, from a boost that noise switched on after the loop had settled; with the hold and the 64-cycle bias wait every run at tt, ss and ff, at ff at 105 °C and 0.665 V, at ss with R and C -15 % and at ff with R and C +15 % flagged within 1.57 µs (576 runs; the slow, cold crossing was not run). The model bench itself, in the crossings run of commit 1e74dbd, flagged at 1.637 µs at ff, 105 °C, 0.665 V, ÷6, seed 3, where the scratch run of that seed gave 1.41 µs on a pickled copy of the same block parameters; that difference was not traced, and the crossing is listed in signoff/pending. The clean-clone CI run of commit 0503cf9 flagged within 1.21, 1.33 and 1.28 µs at tt, ss and ff. Holding eight or sixteen decisions gave the same runs at ss, ÷6. A boost exemption for the whole opening slew, the same with w_max of 128, and a cap on the integral weight during the opening slew each left runs later than 1.6 µs (doc/failures.rst). |
| Track also drops lock when acc's integer part swings by more than 16 LSB within a lock window | The earlier sign-history rule alone dropped lock 366 to 631 cycles after both gain registers were written to 15 in lock, and gains_high_in_lock measured 392 cycles against its 256. No rule on the signs alone fell within 256 cycles without firing in a settled loop at twice the rms, which went up to 287 decisions without a run of four or fewer (model runs of the earlier logic). The swing of acc was at most 2 LSB over any window of the model bench's settled records at tt, ss, ff and the three spreads, and at least 64 LSB over every whole window after the write. With a limit of 16 LSB, lock fell 2 to 5 cycles after the write in 104 model runs and 7 cycles after it in the logic bench, and never fell in the settled records. |

## DAC decoder

The 10-bit integer code C = {M, L} (M = C[9:5], L = C[4:0]) is decoded into units (t[k] = 1 for k below the unit count), the binary field l[4:0] and the half-MSB sources h0 and h1 of 16 LSB each.

| Case | Units | Binary | h1 | h0 |
|---|---|---|---|---|
| 8 ≤ L ≤ 23 | M | L | 0 | 1 |
| L ≥ 24 | M | L - 16 | 1 | 1 |
| L < 8 and M ≥ 1 | M - 1 | L + 16 | 1 | 1 |
| C < 8 | 0 | L + 16 | 0 | 0 |

With a unit worth 32 LSB the DAC sum is C + 16 LSB for every code, every step is one LSB, and a unit switches only where L passes 7 to 8. The band decoder sets g[k] = 1 for band ≥ k.

## Cosim vectors

wootick_cosim has exactly one input vector `vin` and one output vector `vout`, because vlnggen reorders ports. The first pin of a d_cosim port list is the most significant bit of the vector, and within each field the most significant bit comes first. The APB inputs are tied off inside the wrapper, so the straps give every register.

| vin pins | vin bits | Field |
|---|---|---|
| 0 | 56 | ref_clk |
| 1 | 55 | rst_n |
| 2 | 54 | early |
| 3 | 53 | div |
| 4 | 52 | half |
| 5 | 51 | hold |
| 6 | 50 | preset_skip |
| 7..9 | 49:47 | preset_band[2:0] |
| 10..19 | 46:37 | preset_code[9:0] |
| 20..23 | 36:33 | preset_weight[3:0] |
| 24..31 | 32:25 | preset_adapt_off[7:0] |
| 32..35 | 24:21 | preset_ki[3:0] |
| 36..39 | 20:17 | preset_kr[3:0] |
| 40..41 | 16:15 | div_sel[1:0] |
| 42 | 14 | late |
| 43 | 13 | far |
| 44 | 12 | over |
| 45 | 11 | strobe_enable |
| 46 | 10 | strobe_skip |
| 47..56 | 9:0 | strobe_code[9:0] |

| vout pins | vout bits | Field |
|---|---|---|
| 0..30 | 89:59 | t[30:0] |
| 31..35 | 58:54 | l[4:0] |
| 36 | 53 | h0 |
| 37 | 52 | h1 |
| 38..44 | 51:45 | g[7:1] |
| 45 | 44 | s0 |
| 46 | 43 | s1 |
| 47 | 42 | fast |
| 48 | 41 | en |
| 49 | 40 | lock |
| 50..59 | 39:30 | dac_code[9:0] |
| 60..69 | 29:20 | acc_code[9:0] |
| 70..73 | 19:16 | weight_exp[3:0] |
| 74..75 | 15:14 | r[1:0] |
| 76..85 | 13:4 | c[9:0] |
| 86 | 3 | qlock |
| 87..89 | 2:0 | strobe_state[2:0] |

The strobe's fields follow the loop's, so the loop's pins keep their numbers (vin pins 0 to 41, vout pins 0 to 73) and only their bit numbers grow by 15 and 16.

wootick_strobe_cosim wraps wootick_strobe alone with its own reset synchroniser for the strobe bench, which drives the PLL's lock flag, hold state and restart pulse itself. enable there stands for control.enable and the strobe enable bit together.

| vin pins | vin bits | Field |
|---|---|---|
| 0 | 21 | ref_clk |
| 1 | 20 | rst_n |
| 2 | 19 | late |
| 3 | 18 | far |
| 4 | 17 | over |
| 5 | 16 | lock |
| 6 | 15 | hold |
| 7 | 14 | restart |
| 8 | 13 | enable |
| 9 | 12 | skip |
| 10..11 | 11:10 | div_sel[1:0] |
| 12..21 | 9:0 | preset_code[9:0] |

| vout pins | vout bits | Field |
|---|---|---|
| 0..1 | 27:26 | r[1:0] |
| 2..11 | 25:16 | c[9:0] |
| 12 | 15 | qlock |
| 13..15 | 14:12 | state[2:0] |
| 16..27 | 11:0 | decisions[11:0] |

## Building the cosim library

`make cosim` writes build/cosim/wootick_cosim.so and build/cosim_strobe/wootick_strobe_cosim.so through ngspice's vlnggen script and Verilator, without -march=native. The shim that vlnggen ships handles ports of up to 32 bits only. A 33 to 64 bit port compiles but sets the wrong bits, and a wider port does not compile. The project shim rtl/cosim/verilator_shim.cpp handles any width with the same pin order. It is staged in build/cosim/src, which vlnggen searches before its own directory because the first entry of the ngspice sourcepath is the working directory. vlnggen exits with status 0 when Verilator fails, so the rule checks that the library exists.

## Deck usage

The lines below were run in ngspice 45 with d_cosim at 10 ps of delay. The flops of the logic reset on a falling rst_n, and a reset that is low from the operating point gives no such edge in the cosim, so control.enable, and with it en, reads 0 until the first reference edge. The rst source therefore starts at vdd and falls at 10 ps, as in the loop deck. With presets of band 3, code 500, weight exponent 5, adaptation off for 10 decisions, KI = 1/128, KR = 1/4, ÷8 and the skip bit set, the outputs showed code 500, band 3, fast low and en high from 40 ps on with reset held, and the first decision moved the code to 508 on the third edge after the release. The bridges and d_cosim carry explicit delays of 10 ps. Presets are tied to vdd or 0 through d_pullup and d_pulldown, and the debug fields need no bridge when the deck reads them as event nodes (for example with eprvcd).

```
.model adc adc_bridge in_low=0.35 in_high=0.35 rise_delay=10p fall_delay=10p
.model wootick_a d_cosim simulation="build/cosim/wootick_cosim.so" delay=10p
.model tie_high d_pullup
.model tie_low d_pulldown
aclock [ref rst early div half late far over] [ref_d rst_d early_d div_d half_d late_d far_d over_d] adc
ahold hold_d tie_low
askip skip_d tie_high
acosim_a [ref_d rst_d early_d div_d half_d hold_d skip_d b2 b1 b0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ w3 w2 w1 w0 o7 o6 o5 o4 o3 o2 o1 o0 i3 i2 i1 i0 r3 r2 r1 r0 d1 d0
+ late_d far_d over_d se sk p9 p8 p7 p6 p5 p4 p3 p2 p1 p0]
+ [t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6
+ t5 t4 t3 t2 t1 t0 l4 l3 l2 l1 l0 h0 h1 g7 g6 g5 g4 g3 g2 g1 s0 s1 fast en lock dac9 dac8 dac7
+ dac6 dac5 dac4 dac3 dac2 dac1 dac0 acc9 acc8 acc7 acc6 acc5 acc4 acc3 acc2 acc1 acc0 wexp3 wexp2
+ wexp1 wexp0 line1 line0 line_c9 line_c8 line_c7 line_c6 line_c5 line_c4 line_c3 line_c2 line_c1
+ line_c0 qlock strobe2 strobe1 strobe0] wootick_a
```

Each preset net (b2 to d0 and se to p0 above) is driven by its own tie instance, for example `ab2 b2 tie_low`. With the strobe straps at enable, skip and code 700 and ÷8, the same form of deck showed c at 700, r at 01 and the strobe in wait at 20 ns, with the PLL not yet locked. Two d_cosim instances in one deck need their own model cards with different `irreversible` values, because ngspice crashes when two instances register the same value.

## Python copy

wootick/logic.py is a bit-exact copy of the logic at reference-cycle granularity, in plain int64 arrays so that numba compiles it, and it also runs with NUMBA_DISABLE_JIT=1. Each module has its own function, written to read beside its SystemVerilog.

| Function | Module |
|---|---|
| rising | wootick_logic, one rising edge |
| sequencer | wootick_sequencer |
| edge_counter, edge_total | wootick_edge_counter, its capture and its total |
| synchroniser | wootick_synchroniser |
| loop_step | wootick_loop_step |
| gain_adapt | wootick_gain_adapt |
| loop_filter | wootick_loop_filter |
| sigma_delta | wootick_sigma_delta |
| write | wootick_registers, one write |

`registers(**fields)` gives the register fields after reset from the straps (names as in the register table, with or without the preset_ prefix). `reset(regs)` gives the state once the release has passed the synchroniser, so the next `rising()` is the first decision. `rising(state, regs, early, div_count, half_count, hold)` is one rising edge, where `early` is the decision sampled on it, `div_count` and `half_count` the divided and half-rate edges counted from the release up to the falling edge before it (modulo 2^12 and 2^4 at least) and `hold` the level of the hold pin. `write(state, regs, address, data)` follows the `rising()` of the edge on which the access phase ends. After `rising()` the state holds what the RTL's registers show after that edge, at the indices DAC_CODE, BAND, FAST, LOCK, WEIGHT_EXP, ACC (fraction units), STATE, ERROR, HOLD_MISS, LOSS_COUNT and EN.

tests/test_logic_copy.py runs the RTL in Icarus (tests/tb/tb_logic_copy.sv) around a small plant of its own, whose frequency follows the band and code and which drives both the divided and the half-rate pulses, with decisions from its phase and a share of them flipped by a seeded generator (10 %, 3 % in the two cases of runs in track and 5 % in the long settled one). It replays the recorded decisions, edge counts, hold levels and writes through the copy and compares the outputs, the accumulator and the status register on every edge, and it checks that both Gray captures read the number of edges that the bench drove.

| Case | What it covers |
|---|---|
| Cold start at ÷8 | search, step, lock, a hold with a forced count miss, a slipped edge in lock, then a write to ÷10, and the opening slew outlasting its first sign change |
| Preset start | writes to gains, control.hold and presets, then enable low and high with the skip bit, which waits the bias with the preset band and code shown and then acquires at the presets |
| Targets in band 0 and band 7 | range check at code 0 and code 1023, hold asked during the search, a presets write during the step |
| Targets above band 7 and below band 0 | fail on the range check |
| Bias settling during the search | one retry up, two retries down, and down to the limit, after which a result near code 0 starts acquisition |
| Results near a rail | a result at band 6 code 23 stands without a retry, results beyond code 0 of band 0 and code 1023 of band 7 load the rail and lock |
| Decisions forced down in acquisition | acc rests on code 0 of band 5, the watchdog steps again in band 4, and the loop locks |
| Runs of 16 equal decisions | the watchdog moves once at 1024 cycles and fails at the second timeout |
| Target 0.3 % above band 7's top | the range check passes and calibration ends in fail |
| Decisions forced down again after a hold release | the watchdog steps from band 5 to band 4 and the loop locks, then after a hold by the pin acc rests on code 0 of band 4 and the watchdog moves to band 3 instead of failing |
| Extra divided edges in the first settled window | a false lock, the band search again, lock, then enable low with fast high and en low, and high again with the 64-cycle bias wait, which a restart during it does not shorten |
| The same stimulus to its end | no loss of lock after the second lock; an expected failure, listed in signoff/pending as false-lock-relock, because the plant flips one decision in ten whatever the phase error and the acquisition after the second search settles into a slipping lock that one window qualifies |
| Runs of five and of four equal decisions in track | lock holds, and acc swings by at most a quarter of the limit over a window |
| Both gain registers written to 15 in track | lock falls on the swing of acc within 8 edges |
| A settled loop of 8000 cycles | lock holds, and acc swings by at most a quarter of the limit over a window |

The strobe copy wootick/strobe_logic.py follows wootick_strobe edge by edge in the same style. `reset_state(enable, strobe_enable, skip, code, div_sel)` gives the state once the release has passed the synchroniser, and `rising(state, late, far, over, lock, hold, restart, enable, strobe_enable, skip, code, div_sel)` is one rising edge, with every input as sampled on it: lock is the lock flag and hold the sequencer's hold state as shown before the edge, restart the registers' restart pulse. The outputs sit at the indices CODE, RANGE, QLOCK, STATE and DECISIONS. `StrobeLogic` wraps the same functions for a model that drives the strobe edge by edge, holding the register fields between calls and returning the outputs as a dict.

tests/test_strobe_copy.py runs tests/tb/tb_strobe_copy.sv in Icarus. Its first bench drives wootick_strobe alone from a line whose delay follows the code and the range bits, seen two edges late (one and three in some cases), with late flipped by a seeded generator, jitter, and lock, hold, restart and enable events from the case or at random. The copy replays the recorded inputs and is compared on every edge. The second bench runs wootick_logic from a preset start whose divided edges are exact, so the PLL locks on alternating decisions, with a line that crosses one period at code 600. There the copy takes its lock, hold and restart from the logic's own outputs of the edge before, and the strobe status is read on the bus on every edge without a write.

| Case | What it covers |
|---|---|
| Search from the minimum at ÷6, ÷8 and ÷10 | coarse steps of 64, halving steps, qlock, the decision count at qlock, track within two LSB of one period in single steps once every three decisions |
| Hold in track | code frozen through hold and resume, qlock kept in hold and low in resume, tracking again without a search once lock rises, then a loss of PLL lock that restarts from the minimum |
| Hold in the near band | the search resumes with its state, code and count |
| Divider-select writes | a change restarts with the new range bits, the same value written again does not |
| Preset starts | a preset below 384 starts at 384, one above it as it is, both in near |
| Line 45 % longer in track | far drops qlock and restarts the coarse search from code 1023 |
| Strobe enable and control.enable low in track | off with code 1023, then a new start |
| Random events, 20 000 edges at latencies of 1, 2 and 3 | every state reached, at least five rises of qlock |
| Whole logic | strobe register straps, status reads, a write to the strobe status refused, unmapped 0x18 to 0x20, hold by control.hold, a strobe register write, a divider-select write |

## Reset test

`python -m wootick.reset_test` runs tests/tb/tb_reset.sv in Icarus and prints `unknown_outputs`, the number of output bits of wootick_logic that are X or Z at any of five moments: reset asserted before the first reference edge, after it, reset released before the next edge, after it, and four edges later. At each moment every register address is read, so a status field without reset shows on prdata. The command exits with a non-zero status when the simulation fails to build, run or finish. The clean logic gives 0. tests/test_reset_test.py applies tests/faults/reset_unknown.patch, which drops the loss-of-lock count from the asynchronous reset, to a copy of rtl/ and checks that the count becomes non-zero (8).

## Verification

| Check | Covered by |
|---|---|
| Copy against RTL, every edge | tests/test_logic_copy.py |
| Strobe copy against RTL, every edge, and the strobe's hookup and registers | tests/test_strobe_copy.py |
| Unknown outputs around reset | reset test, tests/test_reset_test.py |
| DAC decoder, all 1024 codes | tests/test_decoder.py |
| Half-rate edges of the plant, every second ring cycle | tests/test_model.py |
| Band choice near every band edge (design review items 1, 13 and 31) | the logic bench |
| Counted frequency step and lock on an exact count (item 2) | the logic bench |
| Step retried in the next band from a result beyond a rail (item 1) | tests/test_logic_copy.py, the logic bench (step_retry) |
| Result near a rail accepted, rail loaded at band 0 or 7 | tests/test_logic_copy.py, the logic bench |
| Watchdog on a rail, on the timeout and after a false lock (item 28) | tests/test_logic_copy.py, the logic bench |
| Loss of lock on the swing of acc (item 29), none on long runs of equal decisions (item 36) | tests/test_logic_copy.py, the logic bench |
| Bias wait after every rising enable, the preset start included, en and fast high in off (items 30 and 38) | tests/test_logic_copy.py, the logic bench (enable_restart, disable_in_lock, preset_start_enable) |
| Watchdog allowance renewed on release from hold (item 38) | tests/test_logic_copy.py |
| Hold right after lock while the bias filter walks (item 35) | the logic bench (hold_after_lock_walk) |
| Boost return alongside the lock window (item 32) | the logic bench (kr_boost), lock-flag times in every case |
| Hold exit and loss of lock on a count error (item 7, case 14) | the logic bench |
| Gray capture in lock with jitter and clock skew (case 11) | the logic bench |

## Synthesis

`make flow` maps and routes wootick_logic through the kit's stock OpenROAD flow, and the flow bench reports its slack and violations (the project README). The half-rate domain was also checked alone: the edge counter with Width 4 and TotalWidth 9, mapped by Yosys and abc to the LVT cells at the slow Liberty (0.63 V, 100 °C) and timed by OpenSTA at 3.5 GHz with the 5 % derate and ideal wires, left 97.8 ps of setup slack on its incrementer, where a 9-bit counter missed by 8 ps. The reset flop's clock-to-output takes 84 ps of the 286 ps period.
