bias_jitter, attempt 3: band diode and legs at twice their size without a vbp resistor
======================================================================================

The band mirror's diode and every leg were doubled, and the diode drives vbp without a resistor, which halves the mirror ratio into the DAC. On a scratch copy of the chain this brought the current noise into vring at 1 MHz to 55, 50 and 56 pA/√Hz at tt, ss and ff, settled a band change within 8.2 ns, and moved the band currents by less than 0.6 %. In the clean-clone CI run of commit c86255f the model bench read 51 to 56 pA/√Hz and estimated bias_jitter at 1.04, 0.88 and 0.94 ps at tt, ss and ff, with the band mirror at 80 to 85 % of the chain's noise at 1 MHz. Four times the size reached 41 to 43 pA/√Hz on the scratch copy, but settled a band change in 21.6 ns at ff and moved band 0 by 1.85 % at ss. The 0.4 ps budget needs about 20 pA/√Hz, which also needs the bias filter's own noise at 300 kHz (26 to 54 pA/√Hz) and the DAC base source's (about 18 pA/√Hz) to fall, so the row is left unmet with this design (doc/failures.rst, "Band block noise after the bias filter").
