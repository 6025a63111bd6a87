bias_jitter, attempt 1: bias at ten times its current behind a 60 kHz filter
============================================================================

The constant-gm bias of the first loop put 1.39 nA/√Hz into vring at 1 MHz, about 14 to 32 ps of integrated jitter. The bias was raised to ten times its current at the same current density and fed the band mirror through 66 kΩ and 40 pF, a 60 kHz low-pass. The filter resistor's own thermal noise then dominated above the corner, and the bias part of the current noise into vring was 121 pA/√Hz at 1 MHz at ff, several times the share that the 0.4 ps budget leaves. The capacitor also settled to 0.1 % in 856 ns at ss with fast high, over the 700 ns that the lock-time budget leaves. The figures come from wootick/chain.py run at each corner from a scratch driver while designing (doc/failures.rst, "A 60 kHz filter corner failed the noise budget" and "Ten times the bias current settled too slowly").
