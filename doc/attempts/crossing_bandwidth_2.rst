crossing bandwidth, attempt 2: KR halved to 1/8
===============================================

The bandwidth over the noise scales spans 10.5 to 20.6 MHz, a ratio of about two, so halving the proportional gain would place it inside the 5 to 20 MHz window if nothing else moved. With KR at 1/8 and KI at 1/128 the model gave 14.57 MHz at half the rms at ff with R and C 15 % high and 8.69 MHz at twice the rms at ss, but the damping fell with KR and the peaking rose to 2.68 dB there and 2.87 dB at ss at half the rms, against the specification's 2.5 dB. The kr boost was on for 73 to 75 % of the settled record at twice the rms. The figures come from the model bench's settled-loop transfer (seed 11) on the block parameters that the model bench took from the schematic at ss and at that crossing, in scratch runs while designing on commit cd1f8cf.
