Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan. They worked concrete cases through it and reported each fault with the case that shows it. A second reading of the plan added cases 11 to 14. Each fault is listed below with its fix and the test or run that covers it. "Not built yet" names the part that will bring the test, and each such part stands in signoff/pending.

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
     - Not built yet (band search, logic bench).
   * - 2
     - A bang-bang detector pulls in at most about 6 % of frequency error, so an uncounted start false-locks while slipping cycles.
     - serious
     - A counted frequency step at codes 256 and 768 sets acc within about 1.5 %. Lock needs an exact 64-cycle count, and a count error is loss of lock.
     - Not built yet (sequencer, lock detector, logic bench).
   * - 3
     - Three binary band legs are affine and cannot give geometric bands, and the assumed spread of ±20 % is too small for a constant-gm current.
     - serious
     - Seven thermometer legs decoded from band[2:0].
     - bench/band_tune.sp gave steps within 1 % of 1.215 at tt, ss and ff with the first band diode. It was not rerun after the diode became a k=60 stack. Range and overlap rows wait for the osc bench.
   * - 4
     - The DAC decoder gave code 7 more current than code 8 (a step of -15 LSB) because codes 0 to 7 turned h1 on.
     - serious
     - Codes 0 to 7 turn both half-MSB sources off.
     - tests/test_decoder.py: all 1024 codes through the SystemVerilog decoder give exactly one LSB a step, and units switch only where L passes 7 to 8.
   * - 5
     - Unit sources sized for 3 sigma fail the MSB step in about 30 % of 16-seed runs.
     - serious
     - Units sized for 4.5 sigma at the lowest band and 0 °C, as k=60 stacks in strong inversion.
     - The 16-seed run of bench/dac_tune.py at tt and 0 °C gave a worst step error of +0.97 LSB and no negative step, with the first DAC, whose units were not yet steered. It was not rerun since. The msb_monotonic row waits for the osc bench.
   * - 6
     - The plan's 10 MHz was the proportional crossover. The jitter transfer was 19 MHz wide with 2.3 dB of peaking, and KI = 1/32 lay outside the register range.
     - serious
     - Settle at KR = 1/4 and KI = 1/128, with KI down to 2^-8.
     - Not built yet (model bench: bandwidth and peaking rows at half and twice the detector noise).
   * - 7
     - KR boost and loss of lock shared a trigger, so leaving hold with a 20 ps offset cleared lock and restarted acquisition.
     - serious
     - Loss of lock is a count error only. Hold exit resumes at w = 1 and keeps lock.
     - Not built yet (lock detector, hold, logic bench).
   * - 8
     - A 40-cycle transistor run could not show lock, because the lock flag needs 64 cycles after w reaches 1 and the cosim had no presets.
     - serious
     - Presets are constant fields of the cosim input vector. loop.locked is the measured phase error at the detector over the last 16 cycles, with exact counts.
     - lock_typical and lock_corners rows (loop bench).
   * - 9
     - The integrated phase error of an adaptive acquisition is ill-conditioned, so it cannot compare the model with the transistors.
     - serious
     - The loop run starts at a fixed weight (w = 32, adaptation off for 12 decisions) from a 40 ps error and slews deterministically.
     - The loop bench prints loop.slew_ps_per_cycle. The agreement row waits for the model.
   * - 10
     - The benches added up to about 169 CPU-minutes, with the loop bench on the critical path.
     - serious
     - The loop bench simulates only the oscillator points it needs and 72 reference cycles.
     - CPU time of each bench in the README.
   * - 11
     - In lock the divided-edge counter changes on the edge that its synchroniser samples, so a count can read 63 or 65 and a good clock is moved to codes 256 and 768.
     - serious
     - Capture the Gray counter on the falling reference edge, half a period from the locked edge, and add a long locked case with jitter and swept clock skew.
     - Not built yet (lock detector, logic bench).
   * - 12
     - The tuning span of 3.39:1 is smaller than the 3.85:1 that a spread of 0.65 to 1.5 needs, and the corners pair temperature and resistor spread so that a crossing can fail unseen.
     - serious
     - Bands 18 % apart and a fine range of 23 % (3.94:1). Band and DAC are built to this plan. Cold with +15 % resistors and hot with -15 % resistors become range rows.
     - Band step ratios in bench/band_tune.sp, as for case 3. Range rows at the crossings wait for the osc bench.
   * - 13
     - Band search can keep a band whose top lies just below the target, because the two counts round to a tie or the wrong way, and recovery then reruns only the frequency step.
     - serious
     - Choose between the last two bands by a 128-cycle count of the lower one at the centre of their overlap, and rerun the band search after every loss of lock.
     - Not built yet (band search, logic bench).
   * - 14
     - A count that fails during hold reruns calibration in the middle of memory training.
     - serious
     - During hold a failed count only clears lock and sets a status bit. Recovery starts after release.
     - Not built yet (hold, logic bench case long enough to slip an edge).
