crossing bandwidth, attempt 1: KI halved to 1/256
=================================================

At ff with R and C 15 % high the settled loop's bandwidth is 20.59 MHz at the noise scale that halves the rms at the detector, against the window's 20 MHz (crossings run of commit 30fcf02, model bench, doc/crossings.rst). Lowering KI moves the integral zero down and takes the peaking out of the closed-loop response, which pulls the -3 dB point in a little. With KI at 1/256 and KR at 1/4 the model gave 20.29 MHz and 0.71 dB at half the rms, against 20.48 MHz and 1.33 dB with KI at 1/128 on the same parameters, and 14.61 and 10.43 MHz at the estimate and at twice the rms. The bandwidth at half the rms is set by the proportional path, so the window is still missed. The figures come from the model bench's settled-loop transfer (wootick.model.settled_transfer, seed 11) on the block parameters that the model bench took from the schematic at that crossing, in a scratch run while designing on commit cd1f8cf.
