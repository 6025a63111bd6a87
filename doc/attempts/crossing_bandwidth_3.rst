crossing bandwidth, attempt 3: KR and KI both halved
====================================================

With KR at 1/8 and KI at 1/256 the damping of attempt 1 returns with the lower gain of attempt 2. The model gave 13.36 MHz and 1.44 dB at half the rms at ff with R and C 15 % high, 11.86 MHz and 1.53 dB at half the rms at ss, and 8.10 MHz and 1.16 dB at twice the rms at ss, so bandwidth and peaking held. The acquisition runs on the same registers, though, and slowed. On the logic with the eight opening decisions and the 64-cycle bias wait, the lock flag came later than 1.6 µs in 45 of 576 model lock runs (seeds 1 to 32 at ÷6, ÷8 and ÷10 at tt, ss, ff and three crossings), at up to 2.32 µs at ff with R and C 15 % high at ÷10, where the same logic at the present gains flagged every run within 1.57 µs. Raising the acquisition weight to 512 and opening the lock window at w ≤ 8, so that the acquisition saw the present gains, still left the flag at up to 1.76 µs at ÷6 at ff at 105 °C and 0.665 V (7 of 32 runs later than 1.6 µs), because the settled loop at the lower gain qualifies its window later. The bandwidth window at this crossing and the lock flag's 1.6 µs were not met together with gains that are powers of two. The figures come from the model lock run (wootick.model.run, 4000 cycles) and the settled-loop transfer on the block parameters that the model bench took from the schematic, in scratch runs while designing on commit cd1f8cf.
