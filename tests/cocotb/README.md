# Logic bench

The logic bench closes the loop around the synthesisable RTL. cocotb drives wootick_logic in Icarus through the testbench tb_wootick.sv, and the edge model (wootick/model.py) stands in for the ring, divider and detector, stepped once a reference cycle. The bit-exact copy of the logic (wootick/logic.py) runs alongside on the same decisions and edge counts, and every cycle it must agree with the RTL on the DAC code, accumulator, band, fast, en, lock, weight exponent and sequencer state. The status register read over APB is compared as well. The bench uses the model's own tuning tables from `synthetic_params`, never results of another bench.

The strobe logic runs in every case. A line model in the cases (`Line`) stands in for the line DAC, the delay line and the line detector, and the strobe's copy (wootick/strobe_logic.py) runs alongside, fed with the loop copy's lock flag, hold state and restart pulse. Every cycle it must agree with the RTL on the fine code c, the range bits r, qlock and the strobe state.

## Tuning tables

The tables step 16.5 % from band to band with a 23 % fine range, and they scale in proportion to a spread factor. The slow and fast extremes of the spread are computed from the typical table when the cases load. The slow extreme puts band 7's top at 4.12 GHz and the fast extreme puts band 0's bottom at 2.33 GHz, so that each end clears its target by 3 %. No spread outside these two serves as a tuning range, so the cold starts run at the extremes, and the sweeps and band-top cases take only the targets whose spread lies between them. The cases beyond the range scale the tables on purpose.

## Testbench timing

The reference is an ideal 400 MHz clock with its first rising edge at 1250 ps. After each rising edge the bench reads the outputs, steps the copy and calls `Plant.advance` with the band and DAC code that the RTL shows. The divided edges that the model returns for the next cycle, and the half-rate edges of the divider's ÷2 stage that it leaves in `plant.half_times`, are scheduled in the testbench as pulses on `div` and `half`. Each pulse lasts 0.4 times its clock's period. The plan vector holds 8 slots for divided edges and 16 for half-rate edges, as many as the model allows in a cycle, and a case that overflows either list stops. The decision at the next reference edge is latched there and retimed on the falling edge, as the detector's retiming flop does. A decision taken at reference edge k therefore reaches the DAC at edge k+1.

The copy is stepped with the divided and half-rate edges that fell before the falling edge ahead of each rising edge, each counted from the reset release as its Gray counter counts them. An edge of either clock that would land exactly on a falling reference edge is moved by 1 ps, because the capture of the Gray count on that edge is a race in an event simulator.

The APB master in the testbench reads status every third cycle and takes a write request in place of the next read. The copy applies a write after the edge on which its access phase ends. While the logic holds en low the plant's bias is held at zero, as at a cold start, so it settles again after enable rises. The model has no power-down, and with fast high the bias error decays within each cycle, so a disabled plant still runs at a few percent of its frequency.

## Line model

The line's delay from tap 0 to tap 4 follows the synthetic tables of wootick/strobe_model.py, a + b/(c0 + code) for each range, with its minimum at code 1023 placed at 0.45, 0.6 and 0.85 of the period at ÷6, ÷8 and ÷10 and its longest delay at 1.3 periods or 2.45 times the minimum, whichever is longer. After each rising edge the bench takes c and r as the RTL shows them and decides late, far and over with `strobe_model.decide` at the ring's period over that cycle, with 0.2 ps rms of seeded noise on each sampled tap and a 50 % duty cycle. The decisions are set on the falling edge, as the detector retimes them, so the logic samples a decision on the edge after the code that made it. Until the loop locks, the ring's period is not the line's, and its decisions mean nothing, while the strobe waits for the lock flag anyway. A case may scale the delay to stand in for a drift of the line.

## Cases

| Case | Start | Checks |
|---|---|---|
| cold_start_div6_slow .. cold_start_div10_fast | reset, tables at the slow and fast extremes, ÷6, ÷8 and ÷10 | state order bias, search, step, acquire, track; at least 64 cycles in bias; fast high in bias, search and the settling of each step, low otherwise; lock flag within 800 cycles (2 µs) and held; phase within 5 ps within 800 cycles; the chosen band reaches the target away from the code ends |
| band_top_target | reset, target 0.3 % below the top of the lowest band that the spread allows at ÷8 | the chosen band reaches the target; lock within 800 cycles; phase settled |
| band_edge_sweep, band_edge_sweep_div6, band_edge_sweep_div10 | reset, targets 0.3 % either side of the top of bands 0 to 6 whose spread lies within the extremes, at ÷8, ÷6 and ÷10 | every band top has a ratio within the extremes (÷8 case); at the first cycle of acquire the chosen band reaches the target at a code from 16 to 1007; lock within 800 cycles of each start |
| step_retry | reset with the bias filter settling over 430 ns at ÷8 and 420 ns at ÷10 (times chosen so that the search is misled after the 64-cycle bias wait; the design's bias settles in 140 ns at worst) and the target 0.5 % below band 4's bottom, so that the first count of the search reads the ring slow | the step moves down one band and runs again, fast high from that band change through the settling of the second step and low from its first count, no calibration failure, lock within 800 cycles, phase settled, the chosen band reaches the target away from the code ends |
| end_band_targets | reset, tables scaled so that band 7 code 1023 lies 0.5 % above 4.0 GHz (÷10, two seeds) and band 0 code 0 lies 1.3 % below 2.4 GHz (÷6, two seeds) | no calibration failure and no retry, acquisition and lock in band 7 or band 0 within 800 cycles, the chosen band reaches the target |
| near_rail_target | reset, target at code 60 of the lowest band above band 0 that the spread allows at ÷8 | the target lies in that band's overlap with the band below, so the search may take either; the step result stands without a retry, lock within 800 cycles, the chosen band reaches the target |
| top_beyond_reach_div10 | reset, band 7's top 0.5 % below 4.0 GHz | fail bit set, state fail to the end within 3248 cycles, lock never raised |
| top_within_reach_div10 | reset, band 7's top 0.5 % above 4.0 GHz | no calibration failure and no retry, lock in band 7 within 800 cycles, phase settled |
| bottom_beyond_reach_div6 | reset, band 0's bottom 0.5 % above 2.4 GHz | as top_beyond_reach_div10 |
| bottom_within_reach_div6 | reset, band 0's bottom 0.5 % below 2.4 GHz | as top_within_reach_div10, in band 0 |
| calibration_fail_high | reset, slow tables scaled to 0.6 at ÷10 | fail bit set, state fail to the end, lock never raised |
| calibration_fail_low | reset, fast tables scaled to 1.7 at ÷6 | as above |
| hold_200us | preset start in lock, hold pin high for 80 000 cycles | state hold, acc, band and weight frozen, DAC code within one LSB of the frozen acc, phase walked over a divided period; no bias, search or step from hold entry on; lock back within 400 cycles of release and phase settled |
| long_lock_skew | preset start, divided and half-rate clocks delayed by one period plus a skew swept from -1000 to +1000 ps with ±3 ps of jitter over 20 000 cycles | lock held, no loss of lock counted |
| loss_of_lock | preset start in lock, then the ring 150 LSB slower | lock falls within four windows, the band search reruns with fast high, lock returns within 800 cycles, loss counted, phase settled |
| divider_write | preset start in lock at ÷8, then control written to ÷10 | lock falls within 6 cycles, calibration restarts, lock returns within 800 cycles at ÷10, phase settled |
| gains_high_in_lock | preset start in lock at ÷8, then ki and kr written to 15 | lock falls within four windows of the write, loss counted, the band search reruns |
| enable_restart | cold start at ÷8 to lock, then control.enable written low for 100 cycles and high again | lock falls within 6 cycles, state off while enable is low; after enable the checks of a cold start, counted from the write that raised enable |
| disable_in_lock | cold start at ÷6 to lock, then control.enable written low for 400 cycles and high again | en low exactly while control.enable reads low, state off and fast high meanwhile, lock falls on the write; after enable the order bias, search, step, acquire, track with at least 64 cycles in bias and fast high in bias, search and the settling of the step, lock within 800 cycles of the write that raised enable |
| preset_start_enable | preset start in lock at ÷8 with the skip bit, then control.enable written low for 300 cycles and high again | as disable_in_lock while disabled; after enable the order bias, acquire, track and no band search, at least 64 cycles in bias with fast high and the preset band shown, fast low from the acquisition on, lock within 800 cycles of the write and held to the end, phase settled within 800 cycles |
| hold_after_lock_walk | cold start at ÷8 with the model's walk at -4 LSB of the 3.2 GHz slope and its time constant at R·C of the bias filter at ss (27.5 µs), hold pin high for 80 000 cycles from 50 cycles after the lock flag | hold starts within 800 cycles of the flag, state hold throughout, the ring's mean frequency over the hold moves as the kick and walk relax from where fast fell (within 25 %), hold count miss bit clear in every status read, no bias, search or step from hold entry on, lock within 800 cycles of release and phase settled |
| kr_boost | preset start at w = 1 with a 1 ns phase error | the boost follows from the RTL weights alone (on at the third doubling in a row, off at the 256th cycle at w = 1 after it, as after every preset start), and lock waits for it |
| strobe_cold_div6, strobe_cold_div8, strobe_cold_div10 | reset, typical tables, ÷6, ÷8 and ÷10 | the line waits at code 1023 in off or wait with qlock low until the loop's lock flag rises, and its search starts on the next edge; the search starts at code 1023 with the ratio's range bits; qlock within 64 decisions of the search's start and held to the end; the line's delay within 1 % of one period over the last 100 cycles |
| strobe_hold | preset start, the strobe locked at ÷8, hold pin high for 2000 cycles | the strobe enters hold within 4 edges of the pin; the code stays exactly as held through the hold and the release until the loop's lock flag rises again, in the states hold and resume only; from then on the strobe tracks without a search, qlock is high to the end and the code stays within two steps of the held one |
| strobe_divider_write | preset start, the strobe locked at ÷8, then control written to ÷10 | the strobe returns to wait at code 1023 with qlock low within 8 cycles of the request, waits there until the loop locks again, then the checks of a cold start at ÷10 |
| strobe_pll_loss | preset start, the strobe locked at ÷8, then the ring 150 LSB slower | the loop's lock falls within four windows, the strobe returns to wait at code 1023 on the next edge, then the checks of a cold start at ÷8 |
| strobe_disable | preset start, the strobe locked at ÷8, then the strobe register's enable written low for 100 cycles and high again | off with code 1023 and qlock low while disabled, the loop's lock held, then a search from code 1023 with the checks of a cold start, counted from the write that raised enable |
| strobe_drift | preset start, the strobe locked at ÷8, then the line's delay stretched by 45 % over 120 cycles, faster than track's step of one code in three decisions can follow | qlock falls on a far decision taken beyond 4/3 of a period, the search restarts at code 1023, the loop's lock is held, qlock rises again and holds, and the line ends within 1 % of one period, not two |

Every case also checks that the copy and the strobe's copy match the RTL on every cycle, that no output is unknown, that the band legs and DAC controls decode to the band and code, that s1 s0 follow the divider select register, that every divided and half-rate edge reached its pin without overlapping the last pulse, that no APB transfer ends in pslverr, that lock rises only when the last 64 cycles held exactly 64 divided edges, and that lock falls within 68 cycles of a wrong count outside hold. A failed check counts once in `failures`, and a case that stops on an exception counts as one failed check. The preset start is the one the transistor loop uses (`preset_skip`), so that the cases after lock do not depend on cold start.

## Running

`signoff sim signoff/wootick.toml logic --corner tt` runs every case and the reset test of wootick/reset_test.py, and prints `failures`, `cases`, `unknown_outputs` and `cpu_s`. Under each case it prints the cycle of the first lock rise after each start, counted from the reset release, and after each event of the case (hold release, disturbance, register write, enable), counted from that event. It prints none where lock never rose and held where lock stayed up through the event. Under each strobe case a line `qlock:` gives the decisions from each search's start to qlock, the line's delay in periods and the code at the end. While working, `build/venv/bin/python -m wootick.logic_bench --out DIR --case NAME --trace` runs chosen cases and writes each case's cycles to DIR as CSV.

`make model MODE=div8` (also div6 and div10) runs one cold start at typical tables, prints the time spent in bias, search, step and acquire and the times of the lock flag and of settling within 5 ps, and draws the run with doc/plot_cold_start.py. The divide-by-8 run is kept as doc/cold_start.png.

The fault tests/faults/gray_capture_rising.patch captures the Gray count on the rising reference edge. The bench catches it through copy mismatches in the cold starts and a loss of lock in long_lock_skew when the divided edge crosses the rising edge.
