bias_jitter, attempt 2: bias at twenty times its current behind a 1.2 kHz filter
================================================================================

The bias was raised to twenty times its first current and fed the band mirror through 3.3 MΩ and 40 pF (1.2 kHz), with a 16-fin transmission gate that bypasses the resistor while fast is high. The bias part of the current noise into vring fell to 12, 8 and 17 pA/√Hz at 1 MHz at tt, ss and ff. The chain as a whole still put a flat 82 to 93 pA/√Hz into vring from 300 kHz to 10 MHz, now from the band block: at 1 MHz about a third from the 200 Ω vbp resistor, a fifth from the PMOS diode and a seventh from the base leg. Through the loop that is 1.3 to 2.0 ps against the 0.4 ps budget. A filter on vbp cannot follow, because the DAC's gates leak 13 to 63 nA at 25 °C (a 10 MΩ resistor left the DAC at a tenth of its current, and 10 kΩ shifts it by 0.5 to 1.1 %), and 100 pF on vbp took 85 to 330 ns to settle a band change against 20 ns. The figures come from wootick/chain.py at each corner from a scratch driver while designing (doc/failures.rst, "Band block noise after the bias filter").
