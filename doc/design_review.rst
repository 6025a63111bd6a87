Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan. They worked concrete cases through it and reported each fault with the case that shows it. A second reading of the plan added cases 11 to 14. Each fault is listed below with its fix and the test or run that covers it. A row that a covering test still misses stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A band search that counts at mid code keeps the band below the target in 42 to 48 % of targets, and acc then rests on a rail.
     - serious
     - Count the neighbouring band and keep the nearer one. A fine code at a rail steps the band and searches again.
     - Logic bench cases band_top_target and band_edge_sweep (targets 0.3 % either side of the top of bands 0 to 6 in the model), step_retry, which forces a result beyond a rail after the frequency step, end_band_targets and near_rail_target. A result beyond a rail moves the band one step toward the target and reruns the step, at most twice, and at band 0 or 7 a result on the outer rail loads the rail.
   * - 2
     - A bang-bang detector pulls in at most about 6 % of frequency error, so an uncounted start false-locks while slipping cycles.
     - serious
     - A counted frequency step at codes 256 and 768 sets acc within about 1.5 %. Lock needs an exact 64-cycle count, and a count error is loss of lock.
     - Logic bench cases cold_start_div6/8/10 at both ends of the spread, calibration_fail_high and calibration_fail_low, and divider_write. In every case lock may rise only after 64 cycles with exactly 64 divided edges.
   * - 3
     - Three binary band legs are affine and cannot give geometric bands, and the assumed spread of ±20 % is too small for a constant-gm current.
     - serious
     - Seven thermometer legs decoded from band[2:0].
     - The osc bench measures every band at codes 0 and 1023 at tt, ss and ff (rows range_low, range_high and band_overlap). The bands came out 12 to 15 % apart, not 18 %, with overlaps of 36 to 42 % of the fine range.
   * - 4
     - The DAC decoder gave code 7 more current than code 8 (a step of -15 LSB) because codes 0 to 7 turned h1 on.
     - serious
     - Codes 0 to 7 turn both half-MSB sources off.
     - tests/test_decoder.py: all 1024 codes through the SystemVerilog decoder give exactly one LSB a step, and units switch only where L passes 7 to 8.
   * - 5
     - Unit sources sized for 3 sigma fail the MSB step in about 30 % of 16-seed runs.
     - serious
     - Units sized for 4.5 sigma at the lowest band and 0 °C, as k=60 stacks in strong inversion.
     - The osc bench's msb_monotonic row over 16 seeds at every corner, with a failure rate from 1000 draws of the measured unit spread. Each unit is a k=60 stack, so its mismatch is taken as that of 60 times its fins in series.
   * - 6
     - The plan's 10 MHz was the proportional crossover. The jitter transfer was 19 MHz wide with 2.3 dB of peaking, and KI = 1/32 lay outside the register range.
     - serious
     - Settle at KR = 1/4 and KI = 1/128, with KI down to 2^-8.
     - model.bandwidth_mhz and model.peaking_db at the estimated detector noise and at half and twice it.
   * - 7
     - KR boost and loss of lock shared a trigger, so leaving hold with a 20 ps offset cleared lock and restarted acquisition.
     - serious
     - Loss of lock is a count error only. Hold exit resumes at w = 1 and keeps lock.
     - Logic bench cases hold_200us and kr_boost. Hold exit now starts at the acquisition weight, because the phase walks by nanoseconds over a long hold (case 18).
   * - 8
     - A 40-cycle transistor run could not show lock, because the lock flag needs 64 cycles after w reaches 1 and the cosim had no presets.
     - serious
     - Presets are constant fields of the cosim input vector. loop.locked is the measured phase error at the detector over the last 16 cycles, with exact counts.
     - lock_typical and lock_corners rows (loop bench).
   * - 9
     - The integrated phase error of an adaptive acquisition is ill-conditioned, so it cannot compare the model with the transistors.
     - serious
     - The loop run starts at a fixed weight (w = 32, adaptation off for 12 decisions) from a 40 ps error and slews deterministically.
     - The loop bench runs the model from its own oscillator points, detector offset, preset and 40 ps start, and prints loop.step_error_pct from the slew slope and the cycle of first crossing (agreement row).
   * - 10
     - The benches added up to about 169 CPU-minutes, with the loop bench on the critical path.
     - serious
     - The loop bench simulates only the oscillator points it needs and 72 reference cycles.
     - CPU time of each bench in the README.
   * - 11
     - In lock the divided-edge counter changes on the edge that its synchroniser samples, so a count can read 63 or 65 and a good clock is moved to codes 256 and 768.
     - serious
     - Capture the Gray counter on the falling reference edge, half a period from the locked edge, and add a long locked case with jitter and swept clock skew.
     - Logic bench case long_lock_skew (20 000 locked cycles, skew swept over ±1 ns with reference jitter). The planted fault gray_capture_rising moves the capture to the rising edge.
   * - 12
     - The tuning span of 3.39:1 is smaller than the 3.85:1 that a spread of 0.65 to 1.5 needs, and the corners pair temperature and resistor spread so that a crossing can fail unseen.
     - serious
     - Bands 18 % apart and a fine range of 23 % (3.94:1). Band and DAC are built to this plan. Cold with +15 % resistors and hot with -15 % resistors become range rows.
     - Rows range_high_cold and range_low_hot of the osc_range bench at tt, ss and ff, and the crossings run (doc/crossings.rst).
   * - 13
     - Band search can keep a band whose top lies just below the target, because the two counts round to a tie or the wrong way, and recovery then reruns only the frequency step.
     - serious
     - Choose between the last two bands by a 128-cycle count of the lower one at the centre of their overlap, and rerun the band search after every loss of lock.
     - Logic bench cases band_top_target and loss_of_lock. The last choice counts the lower band at code 816, the centre of the overlap for bands 12 to 15 % apart.
   * - 14
     - A count that fails during hold reruns calibration in the middle of memory training.
     - serious
     - During hold a failed count only clears lock and sets a status bit. Recovery starts after release.
     - Logic bench case hold_200us. A failed count during hold only sets a status bit, and lock is judged again after release.

Review after the first loop
---------------------------

A noise estimate made after the first loop locked (ngspice .noise of bias, band and DAC into vring held at 0.337 V, band 5 code 780 at tt, with an oscillator gain of 0.885 GHz/mA from a current sweep and the ring's impulse sensitivity from charge kicks) found a fault that the plan's budget had missed. The plan was changed and the change was read again by a reviewer who had only the specification, the plan and the estimate.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The constant-gm bias's current noise reached vring about 245 times larger, 1.39 nA/√Hz at 1 MHz, which is about -61 dBc/Hz at 1 MHz and 14 to 32 ps rms over 10 kHz to 200 MHz. The ring alone gave about -94 dBc/Hz.
     - serious
     - An RC low-pass on nbias after the bias, with a bypass switch that the logic drives through ``fast``.
     - The model bench prints the chain's current noise into vring at 1 kHz, 1 MHz and 10 MHz and its share of the jitter (model.bias_jitter_ps, at most 0.4 ps), and the jitter row takes the ring's, the buffer's and every chain block's noise by source (model.jitter_ps).
   * - 16
     - A 300 kHz filter is not enough, because between the integral zero and the loop corner the loop suppresses oscillator noise only to first order. It still left 2.4 to 4.7 ps, and 5.5 to 6.1 ps with the resistor's own noise at σ = 2 ps.
     - serious
     - A corner of tens of kilohertz at the fast extreme of R and C, budgeted as 0.4 ps through the loop at σ = 2 ps.
     - model.bias_jitter_ps and model.jitter_ps at every corner.
   * - 17
     - With the capacitor on the beta multiplier's diode node at the first cut's current, settling through the bypass took 0.8 to 1.0 µs and lock 2.3 to 2.5 µs.
     - serious
     - The bias runs at ten times the current, which lowers its relative noise and its node impedance, and the capacitor settles through the bypass during the band search. A replica precharge was not adopted, because its offset would leave a slow residual.
     - The model bench prints the bias settling time with fast high and the drift after fast falls (model.bias_drift_lsb_per_cycle), and the lock_time row includes the settling.
   * - 18
     - In hold the loop is open and the phase walks by about 3.7 ns rms in 200 µs, so a 64-cycle count fails within about 17 µs in half of all holds and a band search follows memory training.
     - serious
     - During hold, counts are judged over 1024 cycles with ±2 and a miss only sets a status bit. On release the loop reacquires phase from the frozen acc without a band search.
     - Logic bench case with a 200 µs hold.
   * - 19
     - Loss of lock reran the band search with fast low, so leg-switching kicks on nbias decayed over 530 ns against 20 ns of settling a count. The filter corner also spread to 415 kHz at the fast extreme.
     - minor
     - fast rises on every entry to the band search, and the corner is set at the fast extreme of R and C.
     - Logic bench case of loss of lock and recovery; model.bias_jitter_ps at ff.

Review of the acquisition changes
---------------------------------

Building the sequencer changed the plan's acquisition: calibrated acquisitions start at w = 256, the opening slew does not count toward the KR boost, the boost returns after 64 decisions at w = 1 instead of 256, and a frequency step that lands beyond a rail moves the band and runs again. A reviewer who had only the specification, the plan and the logic's reference manual worked cases through these changes with the model and the Python copy of the logic, on the logic bench's own tuning tables. The start at w = 256, the 64-decision return and the 11-edge count window were found sound: 200 µs holds relocked within 430 ns with no band search, frequency jumps of up to 1 % in tracking lost no lock, and the settled loop's bandwidth and peaking did not move.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A target inside band 7 or band 0 but within one count of its end (4.0 GHz at 0.65 of typical, code 994 of band 7) gave a step result beyond the rail, which the logic took as a calibration failure, in 12 of 12 seeds.
     - serious
     - At band 0 or 7, once the range check has passed, a result on or beyond the outer rail loads the rail and acquisition starts.
     - Logic bench case end_band_targets. In the model the grid of spreads and ratios went from 13 calibration failures to none.
   * - 21
     - A retry of results within 70 codes of a rail sent targets between codes 816 and 900 up a band and straight back, and 5 of 258 starts took 2.04 to 2.18 µs to lock.
     - serious
     - Only a result beyond a rail, or a count far beyond the band, moves the band. A result inside the band is accepted however near the rail.
     - Logic bench case near_rail_target. In the model sweep of 258 starts the worst lock went to 1.83 µs and no start took over 2 µs.
   * - 22
     - After the opening slew the weight went straight back to 256 and its runs counted as three doublings, so the boost came on in 11 of 12 seeds at 1.5 of typical at ÷6.
     - serious
     - The slew's exemption lasts until the weight first falls below 64.
     - Logic bench case kr_boost, and the model's cold-start grid (the boost came on in 57 of 95 starts that calibrated before, and in 52 of 108 after).
   * - 23
     - With a detector sigma of 1 ps doubled, peaking on the logic bench's tables reached 2.62 to 2.79 dB, with or without the changes.
     - minor
     - At the corners the jitter at the detector is set by the ring's and the tuning chain's noise, not by the detector. The settled KI and KR are held to the bandwidth and peaking rows with that noise scaled so that the rms at the detector halves and doubles (finding 34).
     - model.peaking_db at every corner.

Review of the lock window and the jitter estimate
-------------------------------------------------

Once the ring's and the buffer's noise joined the chain's in the model, the rms phase error at the detector rose to 1.5 to 2.4 ps, and a lock time judged on every edge staying within 5 ps for 400 edges went to 1.9 µs and beyond at ÷6 at ss, with the loop's transient settled by 1.3 µs. The lock time was then judged on the mean error of the last 16 edges. A reviewer who had only the specification, the plan and these two changes worked cases through them with the model on its own tables at 0.65 of typical, with the ring's noise raised four and eight times. The conversion of edge-time noise into the plant's per-cycle frequency noise was found exact (0.95 to 1.0 of the source density from 100 kHz to 100 MHz), and the every-edge window was confirmed to fail on random jitter alone at 2.4 ps rms.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - A logic copy with the weight held at 2^5 limit-cycles at 8.6 ps peak with no noise, but its 16-edge mean stays under 2.4 ps, so the mean reported lock at 1.125 µs. ±8 ps tones at 20 MHz and above also pass the mean.
     - serious
     - Lock time is the later of the noiseless run's error on every edge within 5 ps to the end of the run and the noisy run's 16-edge mean within 5 ps for 400 edges.
     - tests/test_model.py (tones at 25 and 50 MHz, a late 6 ps offset) and the lock_time rows.
   * - 25
     - The first clean window of 400 edges ignores every later edge, so a 6 ps offset or a 0.02 ps a cycle ramp from 2.5 µs left the lock time at 1.2 µs.
     - minor
     - The noiseless run must stay within 5 ps to the end of the run.
     - tests/test_model.py, test_lock_time_to_the_end_sees_a_late_offset.
   * - 26
     - The 16-edge mean keeps 73 to 77 % of the random error at the detector, which lies mostly below 25 MHz, so at 2.4 to 2.8 ps rms it gave 1.12 to 1.74 µs by seed while the noiseless run settled at 1.13 µs.
     - minor
     - As 24. The noisy mean is kept only as a second condition, so noise can lengthen the lock time but a noiseless fault cannot hide.
     - The model bench prints the noiseless, the noisy mean, the noisy every-edge and the lock-flag times for every seed.
   * - 27
     - The ÷6 and ÷10 runs reused the 3.2 GHz noise. A starved ring's frequency noise goes about as its frequency and a mirrored flicker as its square, so ÷6 was overstated by up to 16/9 and ÷10 understated by 1.25 to 1.56.
     - minor
     - The oscillator's frequency noise is scaled by the larger of f/3.2 GHz and its square at ÷6 and ÷10. Measuring the sources at each ratio costs about 100 s of CPU a ratio and was not adopted.
     - lock_time_div6 and lock_time_div10 rows.

The reviewer also found that the lock figure comes before the logic's own lock flag, which held from 1.54 to 2.10 µs in its noisiest ÷6 runs. The specification's row is the settled phase, so the flag is not part of it. The model bench prints the flag time beside the lock time, and the logic bench holds the flag's own budget. Not checked by the reviewer: the block data of any corner, and the ISF and .noise extraction in wootick/phase_noise.py beyond how its densities are used.

Review of calibration before the release
----------------------------------------

The built design missed one binding row, the logic bench's 800-cycle lock-flag budget, in 3 of 18 cases, because calibration counted divided edges for 427 reference cycles and a KR boost fired after settling held the flag off. Logic cases kept apart from the project's bench and run on the RTL with the model found two more faults, and a reading of the model bench's output found a seventh. Calibration was then changed to count on the divider's half-rate clock, the bands were to be widened and centred, and the acquisition gained a watchdog and a sign-history loss of lock. One reviewer, who had the specification, the plan and the measured facts, worked cases through the change. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A target 0.5 % above band 7's top at ÷10 passed the range check, because its 64-cycle count of divided edges read 64. The step loaded acc = 1023.0 and acquisition ran for ever near w = 128, neither locking nor failing. Band 0's bottom at ÷6 did the same.
     - serious
     - The range check counts half-rate edges. An acquisition whose acc rests on a rail, or that has not locked within 1024 cycles, reruns the step once in the neighbouring band where one exists, and otherwise ends in fail with the error bit.
     - Logic bench cases top_beyond_reach_div10 and bottom_beyond_reach_div6 (fail with the error bit, no lock), top_within_reach_div10 and bottom_within_reach_div6 (lock within 800 cycles), calibration_fail_high and calibration_fail_low. The watchdog's own paths (a rail move, a time-out, then fail) are run in tests/test_logic_copy.py against the RTL in Icarus. At 0.5 % beyond the range the half-rate range check fails the calibration first, so the logic bench does not reach the watchdog.
   * - 29
     - With the gain registers written far above their settled values (ki 13, kr 15, both clamped to 12), the loop held lock with exact 64-cycle counts for 995 cycles while its phase swung by up to 1.1 ns.
     - serious
     - Track drops lock on the sign history, 384 decisions without a run of at most four equal decisions. No sign-history rule both dropped lock within 256 cycles of the write and kept it in settled loops at twice the estimated rms, so track also drops lock when the integer part of acc swings by more than 16 LSB within a lock window (at most 2 LSB in settled loops at every corner and noise scale, at least 64 LSB in every window after the write, in the model with the logic copy).
     - Logic bench case gains_high_in_lock (lock falls within 256 cycles of ki and kr written to 15), with long_lock_skew, hold_200us and loss_of_lock keeping or losing lock as before, and the model bench's settled records at three noise scales, which fail their rows if the loop leaves track.
   * - 30
     - With calibration shortened, fast fell before the bias had settled (335 ns at tt and 526 ns at ss to 0.1 %). At ss about 2.3 % was left frozen on the filter capacitor and walked the code toward a rail some 60 µs after lock. A restart through enable left about 7 %.
     - serious
     - The bias with its bypass settles to 0.1 % within 200 ns of enable at every corner and at the slow, cold crossing, the bias wait is 64 cycles (160 ns; it was 80 until the lock flag needed the time), and a restart through enable waits it again.
     - Own row bias_settling (at most 160 ns, the 64-cycle wait, model bench, every corner) and bias_drift. The slow, cold crossing (140 ns at ss, 0 °C, R +15 %) was run while designing and is not a row. Logic bench case enable_restart, and at least 64 cycles in bias in every cold start.
   * - 31
     - Band decisions of 8 cycles could not resolve an 18 % grid whose bands overlap by ±2.07 %. A target 0.8 % above band 1's top was left in band 1 with a probability of 0.3, and the watchdog's retry put the flag at 2.09 µs.
     - serious
     - Every band decision counts at least 64 expected half-rate edges (22, 16 and 13 cycles at ÷6, ÷8 and ÷10), the last one 32 cycles, at the centre of each overlap.
     - Logic bench band_edge_sweep at ÷8, band_edge_sweep_div6 and band_edge_sweep_div10 on tables with 16.5 % steps, and band_top_target. The osc bench's band_overlap row.
   * - 32
     - The lock budget did not close. With acquisition of 246 to 356 cycles and the 64-cycle window the flag would come at 1.64 to 1.83 µs, and a boost returning after 256 decisions at w = 1 pushed it to 2.15 µs.
     - serious
     - Calibration counts half-rate edges (about 219 cycles in place of 427), and a boost fired in acquisition returns after 64 decisions at w = 1, alongside the lock window. On the widened band table the flag came at 1.63 µs at ss, ÷6, after starts near half a reference period; w now holds over the first eight decisions of an acquisition and the bias wait is 64 cycles (doc/failures.rst, "Lock flag came late after a start near half a period"). The flag still came at 1.64 µs at ff, 105 °C, 0.665 V, ÷6, one seed of four, in the crossings run of commit 1e74dbd. With the 130 kΩ bias filter and the logic of finding 38 every crossing flagged within 1.478 µs (crossings run of commit ecbf257).
     - Own row lock_flag (at most 1.6 µs, every seed and mode, model bench at every corner), the lock_time rows, the lock-flag cycle printed for every logic bench case against its 800-cycle budget, the crossings run (doc/crossings.rst), and tests/test_logic_copy.py for the opening decisions.
   * - 33
     - The range needs a ratio of 1.77 between band 7's top at the slowest crossing and band 0's bottom at the fastest, with 3 % margins, against 1.76 built. Once the bands are widened, the divider and the half-rate counter must follow the higher top band.
     - serious
     - Band steps of 14.5 to 16.5 %, a divider that divides up to 1.1 times band 7's top at the fast, hot crossing, and the half-rate counter timed at half that frequency at each Liberty corner.
     - Rows range_high_cold and range_low_hot with their margins at tt, ss and ff. Own row divider_top (divider bench, no wrong period at ÷6, ÷8 and ÷10 driven at 1.1 times band 7's top, measured in the same run at 105 °C, 0.665 V and R -15 % at every corner). The flow times the half-rate domain at 302 ps and the divided clock at 906 ps at both Liberty corners (setup_slack, finding 37). The steps came out 13.7 to 15.9 % at tt, 14.4 to 16.5 % at ff and 9.7 to 14.6 % at ss, where the ring's frequency goes as about the 0.63 power of its current in the top bands, so the ss steps are narrower than the plan's window and the 3 % margins and overlaps hold (doc/failures.rst, "Uniform band steps closed the top overlap").
   * - 34
     - Bandwidth and peaking were shown at half and twice the detector's own noise, but the rms at the detector stayed at 1.50 to 1.61 ps in all three runs, because the oscillator, the chain and the dither set it. Half the real noise could carry the bandwidth toward 20 MHz.
     - serious
     - The oscillator's and the chain's noise are scaled together until the rms at the detector halves and doubles, and bandwidth and peaking are judged at each scale.
     - The bandwidth and peaking rows, printed at the three noise scales at every corner by the model bench.
   * - 35
     - Once fast falls, the gate leakage of the band legs on the filtered nbias crossed the 3.3 MΩ filter resistor and walked the DAC current down by 24, 46 and 15 LSB at tt, ss and ff at 3.2 GHz (54 LSB at ss with R and C -15 %) over 95 to 175 µs. The leakage is 0.1 to 0.55 nA at 105 °C, highest in the low bands, where more legs are off (the plan's 220 nA is off by a factor of 1000, and the offset it gives is right). A hold right after lock then misses its count, and bias_drift judged only the rate over 2 µs.
     - serious
     - The filter is 130 kΩ and 160 pF (7.7 kHz), with the bias output leg and the bypass four times wider so that the capacitor still settles in the bias wait. The walk is 1.3, 2.1 and 1.0 LSB at tt, ss and ff and at most 2.4 LSB at the crossings, within 0.1 % of the band current in every band, with time constants of 15 to 28 µs. The chain's noise into vring at 1 MHz rose by 1.4 to 3.4 %, and the bias draws 0.85 mA more at tt.
     - Own row bias_walk (at most 4 LSB, model bench, every corner: the DAC current with the filter settled and fast low against fast high), its time constant printed beside it, and bias_settling and bias_drift. The model carries the whole exponential walk with the measured total and time constant in every run. Logic bench case hold_after_lock_walk (a 200 µs hold from 50 cycles after the flag while the plant walks by 4 LSB with the time constant at ss). The crossings were measured with wootick/chain.py while designing (doc/failures.rst, "Gate leakage walked the DAC current after fast fell").
   * - 36
     - The sign-history loss of lock fires about once in 3·10^11 decisions at twice the estimated rms at the detector, about every 12 minutes, and each firing reruns the band search under a running PHY. The acc-swing rule already catches the gain write that it was kept for.
     - serious
     - The sign-history rule is removed. Track drops lock on a wrong 64-cycle count or on a swing of acc over 16 LSB in a lock window.
     - Own row false_alarm (at least ten years, printed as log10 years for each rule, model bench, every corner), from a tail fit of per-window statistics in 17 settled records at twice the rms: the largest phase error against the 1.25 ns a count needs, and acc's swing against 15 LSB. Logic bench cases gains_high_in_lock (lock falls 7 cycles after the write), loss_of_lock, divider_write and long_lock_skew.
   * - 37
     - The half-rate and divided clocks were timed at band 7's top at the nominal corners, but band 7 reaches 6.02 GHz at ff, 105 °C, 0.665 V and R -15 %.
     - moderate
     - half at 302 ps and div at 906 ps (1.1 times 6.02 GHz, halved and divided by 6) at both Liberty corners, the slow one being the bound that counts.
     - setup_slack and hold_slack (flow bench, routed layout, slow and fast Liberty with a 5 % derate).
   * - 38
     - The logic never drove the bias's en, so a disabled PLL kept its ring running, and a preset start through enable went straight to acquire with fast low, where the bias recovered through the slow filter and the first window could be a false lock. A release from hold did not renew the watchdog's allowance.
     - serious
     - control.enable drives en through the cosim vector into the loop deck, fast is high in off, every start through enable waits the 64-cycle bias time with fast high, the preset start included, and a release from hold renews the allowance.
     - Logic bench cases disable_in_lock and preset_start_enable (flag within 800 cycles of the rising enable, bias wait with fast high first), enable_restart, and tests/test_logic_copy.py for the copy. Own row standby_power (analog blocks with en low at tt, at most 0.2 mW, under 5 % of the power row's figure; standby bench). The loop bench drives the pll's en from the logic.
   * - 39
     - The strobe's split of ±2° did not close. A detector offset of 4 % of a period is 3.6° at the quarter tap, the falling edges add 360° times the duty difference of clk_q and clk_i, and the drivers and roots add their mismatch outside the loop.
     - serious
     - The detector's offset is held within 1.1 % of a period. Each output rises on its tap and falls on the rising edge of the tap's complement, through drivers matched to each other, and clk_i and clk_q drive identical roots. Rising edges 90 ± 2°, falling edges 90 ± 3°.
     - Own rows strobe_quadrature_rise and strobe_quadrature_fall (strobe bench, nominal line near lock at 2.4, 3.2 and 4.0 GHz, every corner), with the detector offset printed beside them. The 16 seeds are not run (strobe-seeds in signoff/pending).
   * - 40
     - A line started at its longest delay at the slowest corner locks at two periods or cycles near them, because far's lower boundary near two periods moves with the duty cycle.
     - serious
     - Every search starts at the minimum delay, code 1023, which lies between 0.60 and 0.965 of a period at every corner, mode and crossing in the schematic tables of the line made while it was designed. A far decision in track returns the line to the minimum, and a preset below code 384 is raised to it, where the line lies within a third of a period of its minimum.
     - Own row strobe_lock (model on the bench's table, at most 64 decisions, at one period), the min_delay_periods figures of the strobe bench, logic bench case strobe_drift and tests/test_strobe_model.py. The planted fault that starts the search elsewhere is not built (strobe-fault in signoff/pending).
   * - 41
     - An 8-bit fine code can't hold the step to 0.25° at the quarter tap over a 2.45:1 span, and single steps across the near band take far more than the 160 cycles available.
     - serious
     - A 10-bit binary code on a base of 500 units, so one LSB moves the line by at most 1/944 of its delay. In the near band the step starts at 32 codes and halves on every reversal of late, and qlock comes after 32 decisions at one LSB.
     - Own row strobe_lock (model, at each ratio), the strobe bench's delay-against-code table, and logic bench cases strobe_cold_div6, strobe_cold_div8 and strobe_cold_div10.
   * - 42
     - Every release of hold would restart the strobe, so clk_q would be wrong right after memory training.
     - serious
     - A hold freezes the line code, the code stays frozen after the release until the PLL's flag rises, and tracking resumes without a search. Only a loss of lock in track, a divider-select write or a disable restarts the line.
     - Logic bench cases strobe_hold, strobe_pll_loss, strobe_divider_write and strobe_disable, and tests/test_strobe_copy.py on every cycle of the copy.
   * - 43
     - The strobe bench as planned can't show its rows in its CPU budget, it left out the divider that makes the detector's window, and the PLL's benches would measure the buffer without the line's load.
     - serious
     - The lock rows come from the model on the bench's table and offset. The bench runs the buffer, divider, line DAC, line and detector with the strobe logic in d_cosim near lock at each frequency. The osc, duty, divider and loop benches carry the line's input on out and outb.
     - The PLL's rows with the new load. The bench took 1570 CPU-seconds at tt in the clean-clone CI run of commit ae496e7, and the transistor search from the minimum and the seeds are not run (strobe-cpu, strobe-search and strobe-seeds in signoff/pending).
