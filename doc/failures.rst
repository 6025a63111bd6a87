Design failures
===============

Each failure met while building the first closed loop is kept here with its cause and fix.

Kit cells stalled the loop deck
-------------------------------

With the kit's extracted cell netlist (asap7sc7p5t_28_L.sp) for the reference buffer and the clock-tree root, every time step of the loop deck took about 20 Newton iterations, and the operating point failed to converge. The extracted view carries femtofarad coupling networks and milliohm resistor meshes. The loop deck and the detector points now take the kit's CDL view of the same cells, which has the four transistors of each cell and nothing else. A time step then takes about three iterations.

DAC showed code 0 at the operating point
----------------------------------------

The logic's output registers follow the presets only on a reference edge, and d_cosim gives no output at the operating point, so the DAC and band saw all controls at 0. vbp then had to slew from band 0 to the preset band through the DAC's gate capacitance, which took tens of nanoseconds. The logic now shows the decoded presets combinationally while it is held in reset, and the deck passes the decoded preset through XSPICE gates until 50 ps, by which time d_cosim drives the bridges itself.

Operating point of the whole loop failed
----------------------------------------

The dynamic nodes of the divider and of the detector float at DC, so gmin and source stepping both failed once every block was on transistors. A shunt of 1 GOhm on every node (``.options rshunt=1e9``) lets the operating point converge. It draws under 1 nA from any node.

Base source loaded vbp with 22 pF
---------------------------------

The first DAC made its base current, about 3400 LSB, from the same k=60 stacks as the matched units. Together with the units this put 26 pF on vbp, and a band change took 51 to 67 ns to settle against the 20 ns allowed. The base needs no matching, because the band search absorbs its error, so it is now a k=10 stack of 1990 fins. The band diode was changed to the units' own k=60 stack (2400 fins) so that the LSB is a fin ratio of the diode current.

MSB units kicked vbp
--------------------

The MSB units first had single-ended switches, so an off unit sat in triode with its drain at vdd. Turning it on moved its gate charge, pulled vbp down by 0.6 mV, and left the DAC 17 LSB high for 25 ns. In the first closed-loop run the proportional kicks crossed an MSB switching point, and the loop hunted between +35 and -14 ps instead of settling. Each unit now steers its current to vss when off, as the binary sources do, so its stack stays in saturation. The code 39 to 40 step is then 1.01 LSB at once and 1.05 LSB after 25 ns (bench/dac_tune.sp at tt). The cost is up to 0.6 mA of dumped current at low codes.

Stock d_cosim shim dropped bits of wide ports
---------------------------------------------

ngspice's Verilator shim handles ports of up to 32 bits. A 33 to 64 bit port compiles and sets wrong bits, and a wider one does not compile. The cosim vectors are 39 and 71 bits wide, so the project carries its own shim (rtl/cosim/verilator_shim.cpp), which the build places ahead of the stock one.

Wave files with repeated time points
------------------------------------

Near a source breakpoint ngspice takes steps of a few yoctoseconds, and ``wrdata`` printed two time points that differ only past its default digits. The reader rightly rejects a time that does not increase. The decks set ``numdgt=15`` before writing.

Detector offset
---------------

The detector switches when the divided edge trails the reference edge by about 16 to 31 ps at its pins, depending on the corner. About 11 ps of it is the reference buffer and the rest is the StrongARM latch's sampling delay. The loop settles at that point, so the loop bench measures the switching point at its corner by bisection on the detector alone and gives the phase error relative to it. div and divb now pass two inverters each inside the detector, sized so that their delay matches the clock buffer and the latch's sampling delay together, and the switching point is 2.9, 4.3 and 1.7 ps at tt, ss and ff (bisection runs on the detector alone while designing).

The first bisection drove divb from div through an inverter, so divb fell about 5 ps after div rose (9 ps at ss), while the divider's own divb falls 1 to 2 ps before div rises. The detector compares the two, so the bisection read the switching point 5 to 9 ps early, and the locked loops at tt and ss sat 6.5 and 9 ps away from it. The bisection now drives div and divb from sources of their own that cross together. At tt it then reads 22.5 ps, within 0.3 ps of where the loop settled.

Reference edges tripped the time step
-------------------------------------

With a pulse source for the reference, ngspice stopped at ss with "Timestep too small" on the pulse's breakpoint, after 20 ns of the loop run. The reference is now a 400 MHz sine through the kit's BUFx2, which has no breakpoints and still gives the detector real edges. The start phase is aimed with the delay from the sine to the detector pin, which the detector bisection measures on the same source (27 ps at tt), since a guessed 12 ps had left the start phase 15 ps short.

Loop had not settled after 56 cycles
------------------------------------

The fixed-weight slew (w = 32, KI·w = 1/4 LSB a cycle for 12 decisions) winds acc up by about 2 to 3 LSB in the direction of the slew. At the settled KI of 1/128 the weight then hunts between 8 and 16 for 30 to 40 cycles while acc returns, and the worst error over the last 16 of 56 cycles was 9.3 ps at tt and 7.2 ps at ff (schematic loop runs made by signoff sim while designing, not kept). The loop bench now runs 72 reference cycles. In the 80-cycle clean-clone run of commit 466a934 the error stayed within 5 ps from cycle 20 at tt, 41 at ss and 39 at ff (schematic).

Bias noise reached the ring unfiltered
--------------------------------------

The constant-gm bias of the first loop put 1.39 nA/√Hz into vring at 1 MHz, which is about 14 to 32 ps of integrated jitter. The bias now runs at twenty times its first current with the same current density, so nbias keeps its voltage, and feeds the band mirror through a 3.3 MΩ and 40 pF low-pass (1.2 kHz, 1.7 kHz with R and C both at -15 %). A transmission gate of 16 fins bypasses the resistor while fast is high. The bias part of the current noise into vring fell to 12, 8 and 17 pA/√Hz at 1 MHz at tt, ss and ff (wootick/chain.py run at each corner from a scratch driver while designing).

Ten times the bias current settled too slowly
---------------------------------------------

At ten times the first current the capacitor settled to 0.1 % in 856 ns at ss with fast high, over the 700 ns that the lock-time budget leaves, because core and bypass gave 2.4 kΩ into 46 pF and the start-up kick charged it with only 65 µA. The core now runs at twenty times the current, the bypass has 16 fins and the kick 8 fins, and settling takes 335, 525 and 209 ns at tt, ss and ff. A 16-fin kick was barely faster and leaked into pgate at 105 °C.

The bias missed the 80-cycle wait
---------------------------------

With the filter capacitor on the beta multiplier's diode node, nbias settled to 0.1 % with fast high in 335, 526 and 209 ns at tt, ss and ff, and 524 ns at ss with 0 °C, against the 200 ns that the bias wait of 80 cycles allows. The core's positive feedback raises that node to about 720 Ω at ss, in series with the bypass's 700 Ω, and the start-up kick ends as soon as the core runs, so the capacitor charged at about 130 µA. A 32-fin bypass alone gave 277, 429, 173 and 421 ns, the core at twice its current 242, 381, 151 and 391 ns, and both with a 16-fin kick 168, 263, 104 and 262 ns. A copy of the core's diode pair switched onto the diode node while fast is high gave 119, 195, 74 and 193 ns, but it was dropped, because its mismatch against the core would leave an offset of millivolts on the capacitor when fast falls, as the replica precharge of the design review would.

The capacitor now hangs on an output leg, a mirror of the core into a plain diode of 190 to 225 Ω at six times the core's current, and the core runs at a quarter of its former current, so the supply current at tt rose only from 380 to 385 µA. A second sense holds the kick until the output nears its operating voltage, and the bypass has 48 nmos and 80 pmos fins, whose charges nearly cancel when it opens. Settling is now 93, 139 and 61 ns at tt, ss and ff and 140 ns at ss with 0 °C, with the chain noise into vring at 1 MHz unchanged. All figures are from the schematic. The first and last come from chain.bias_settling, run from a scratch bench under signoff sim at each corner while designing, and the attempts from the same settling deck run directly in ngspice on scratch copies of the bias, which reproduced the first figures within 0.3 ns.

A 60 kHz filter corner failed the noise budget
----------------------------------------------

With 66 kΩ and 40 pF the filter resistor's own thermal noise dominated above the corner, and the bias part reached 121 pA/√Hz at 1 MHz at ff, several times its share. The resistor is now 3.3 MΩ, so its noise is filtered from 1.2 kHz on, and the capacitor is the largest that settles through the bypass in time.

A 1 GΩ shunt moved nbias
------------------------

The loop deck set ``rshunt=1e9`` so that the floating dynamic nodes of the divider and detector converge at the operating point. Through the 3.3 MΩ filter resistor that shunt draws about 1 nA and left nbias 3.1 mV low, and the DAC current 5.5 % low, at tt. With ``rshunt=1e12`` the error is 0.006 %, but the loop deck's operating point then fails on the divider's dynamic nodes. The loop deck therefore keeps ``rshunt=1e9`` and shows fast high at its operating point, so the shunt's current crosses the bypass instead of the resistor, and the logic lowers fast 50 ps later, after which the filter holds nbias. The osc and model benches solve the bias without a shunt and hold it through the oscillator's operating point.

.noise needs an AC source
-------------------------

The .noise analysis of the tuning chain stopped with "Too many iterations without convergence" while its input source had no AC value. The supply source now carries ``ac 1``. ``write`` after ``noise`` also saved the integrated plot instead of the spectrum, so the deck selects ``setplot noise1`` first.

KR boost never returned
-----------------------

The first loop returned KR from its boost after 256 consecutive decisions at w = 1. Bang-bang dither gives a run of eight equal decisions, and so w = 2, every 100 to 250 cycles in a settled loop, so in the model the boost stayed on and the lock flag never rose in five of six cold starts. The boost now returns after a count of decisions at w = 1 since it switched on, and in calibrated acquisitions after 64 of them.

Lock flag waited for the boost
------------------------------

Acquisition began at the preset weight of 32, and the phase left by the frequency step (up to a reference period) drove w up through three doublings in a row, so the boost switched on about 25 decisions into every acquisition. Lock then waited 256 decisions at w = 1 for KR to return, and the flag rose at cycles 908 to 1185 although the phase had settled by cycle 617 to 785. Calibrated acquisitions now start at w = 256, the opening slew does not count toward the boost, and the boost returns after 64 decisions at w = 1. The attempts are recorded in signoff/pending under logic_failures.

Band search misled by the settling bias
---------------------------------------

The filtered bias takes 335, 525 and 209 ns at tt, ss and ff to settle with fast high, and the sequencer starts counting after 80 ns, so the first band-search counts read the oscillator about 5 to 15 % slow and can pick a band one step too high. In the model at tt at 2.4 GHz the step then interpolated to code -36 and the logic failed calibration on every seed. A step result beyond a rail now moves the band one step toward the target, with fast high for the change, and reruns the step, at most twice.

Gray counter stayed unknown in simulation
-----------------------------------------

With rst_n low from time zero, Icarus sees no falling edge, so the counter in the divider domain, which idles during reset, was never cleared and the band search latched X. Testbenches drive rst_n low with a falling edge after time zero.

Detector sigma of a few femtoseconds
------------------------------------

Before the matched input buffers, the detector's input-referred noise came out at 6, 13 and 6 fs at tt, ss and ff (36, 91 and 36 fs with them), far below the 1 ps the plan assumed, because the plan's figure stood for the whole jitter at the detector. The model bench first sized its phase modulation from the detector's own sigma, which left the tone below the loop's dither. The modulation is now a quarter of the total jitter at the detector, which is set by the dither and the tuning chain's noise (1.7 to 2.5 ps).

Band block noise after the bias filter
--------------------------------------

Once the bias was filtered, the tuning chain's current noise into vring was still a flat 82 to 93 pA/√Hz from 300 kHz to 10 MHz, now from the band block: at 1 MHz about a third from the 200 Ω vbp resistor, a fifth from the PMOS diode and a seventh from the base leg. Through the loop that is 1.3 to 2.0 ps against the 0.4 ps budget, and in the model the phase error it leaves breaks the 5 ps lock window at ff. A large RC on vbp with a fast bypass does not work, because the DAC's gates leak 13 to 63 nA at 25 °C (a 10 MΩ resistor left the DAC at a tenth of its current, and 10 kΩ already shifts it by 0.5 to 1.1 %), and even 100 pF on vbp took 85 to 330 ns to settle a band change against 20 ns. The diode and every leg are now twice their first size and drive vbp without a resistor, which halves the mirror ratio into the DAC. On a scratch copy of the chain this brought the noise at 1 MHz to 55, 50 and 56 pA/√Hz at tt, ss and ff, settled a band change within 8.2 ns, moved the band currents by less than 0.6 % and the drift after fast falls to at most 4e-4 LSB a cycle. Four times the size reached 41 to 43 pA/√Hz but settled a band change in 21.6 ns at ff and moved band 0 by 1.85 % at ss. The budget needs about 20 pA/√Hz, which also needs the bias filter's own noise at 300 kHz (26 to 54 pA/√Hz) and the DAC base source's (about 18 pA/√Hz) to fall.

DAC step depends on its direction
---------------------------------

On the same scratch runs the step from code 39 to 40 settled to 1.02 to 2.95 LSB at 25 ns, and the step back to -1.19 to +0.31 LSB, at tt, ss and ff, while the operating points give 0.98 to 1.03 LSB. After the step from 40 to 39 the current stayed 1.3 LSB above its operating-point value for at least 600 ns at tt, with nbias steady.

The DAC was not at fault. The trapezoidal rule does not damp a stiff node, so the charge moved when the sources switch leaves a current through an ideal source that changes sign from one time step to the next and hardly decays. A single sample then depends on the time step it falls on, and so on the history of the run. With vring held at band 0, samples of the current 25 to 600 ns after a step were up to 1.28 LSB off the operating point at tt with ngspice's default tolerances, and up to 0.65 LSB off at ss with reltol 1e-6. Averaged over 5 ns, the same runs lie within 0.03 LSB of the operating points after either step, and with Gear integration every sample does, within 0.016 LSB at tt, ss and ff. The current then settles within 0.1 LSB 0.11 ns after the step. Every switched source has its dump, the cell nodes return to within 5 nV after each step at tt, and vbp moves by at most 35 µV and recovers with the current. The switching glitch takes 0.6 to 1.4 fC out of vring in either direction.

The decks of the first scratch runs were not kept, so this was shown on new decks of the same kind with vring held by a source. A run with the ring as the load did not finish in its time slot. The transistor loop settled across a unit switching point is the check on the real load (doc/modes.rst). The DAC is unchanged, and the steps that the osc bench reads from operating points stand. A current read from a transient is averaged over many time steps, or the deck is run with Gear integration. All figures are from the schematic, in scratch transients of bias, band mirror and DAC at each corner while designing.

Last band change met the slow filter
------------------------------------

The sequencer set the chosen band and entered the frequency step on the same edge, and fast followed the state, so the last band change of every search, and the change of a retry, met the 3.3 MΩ filter. The leg-switching kick on nbias then decayed over hundreds of nanoseconds during the step's counts. fast now stays high after every band change until the next count window opens, 11 edges later, so the legs switch and settle on the bypass and the charge injected when fast falls is taken up by the step's counts.

Operating points of the tuning chain at the extremes
----------------------------------------------------

The operating point of bias, band and DAC with vring held failed under the tight tolerances that the DAC's LSB needs (reltol 1e-6) at ss with 0 °C and resistors 15 % high, and at ff band 0 once the band mirror was doubled. Every operating point of the tuning chain, the bias's included, now retries with two looser sets of tolerances before it fails, and the oscillator's start state tries two more start kicks on the ring.

Impulse sensitivity read at the output
--------------------------------------

The first charge-kick runs (scratch runs of wootick/phase_noise.py at tt while designing) timed each kick's shift at clk_out, and the shifts scattered by up to 15 % of the largest. The buffer output's period alternates by 0.3 ps with the divider's state, and a kick moves that pattern by 20 to 50 fs. The shifts are now timed at the ring's own p and n crossings, which repeat within 0.01 ps. Kicks 2 cycles apart also reached the next edge only in part when they fell just before it, so they are now 3 cycles apart.

Kicks on a chain-fed ring were too slow
---------------------------------------

With the bias, band mirror and DAC in the kick transient, one estimate cost about 300 s of CPU (scratch runs at tt while designing). The ring is now fed from vring held at its running voltage, and the charge that each kick pulls through the hold is counted at the oscillator's gain, as the DAC would have to supply it. Against a chain-fed ring at six phases at tt the two agreed within about 30 s/C on an rms of 255 s/C. A kick schedule taken from the chain-fed period drifted over 1.15 cycles on the held ring and biased the ISF's mean (-7 against -136 s/C at tt), so a short pilot run on the held ring now sets the schedule.

Lock window broken by random jitter
-----------------------------------

Once the ring's and the buffer's noise joined the chain's in the model (model bench runs at tt and ss made by signoff sim while designing), the rms phase error at the detector rose to about 1.5 ps at ÷8 and 2 ps at ÷6, and the lock time, judged on every edge staying within 5 ps for 400 edges, went from 1.8 µs to 2.4 µs and beyond at ÷6 (10 µs, never, on one seed at tt), although the loop had settled by 1.3 µs. An edge-by-edge window of 5 ps tests 2.5 to 3.5 sigma excursions of random jitter, which the jitter row bounds apart at 5 ps rms. A 16-edge mean (40 ns) was tried next and failed review, because it passes a limit cycle of ±8 ps above 20 MHz and still kept three quarters of the random error (doc/design_review.rst, findings 24 to 27). The lock time is now the later of two times from the same seed: the noiseless run's error on every edge within 5 ps to the end of the run, and the noisy run's 16-edge mean within 5 ps for 400 edges. The model bench prints both, the noisy every-edge time, the time from which the logic's lock flag holds, and the rms of the last 400 edges.

Detector noise read with its inputs at a rail
---------------------------------------------

After the matched buffers went in (detector runs at tt, ss and ff on a scratch copy while designing), the noise estimate still held the detector pins at their crossing level. That drove each buffer to a rail, turned the input pair off, and the estimate came back as 49 ns with no failure. The estimate now holds the input pair's gates at their own crossing level and checks that level at the operating point. Counted at DC, the buffer's noise at its switching point was 115 mV rms at the gates, because it has a gain of about 700 with a 63 MHz pole, so only the part above 1/(2π·edge time) is now counted. A second stage of 12 and 12 fins put the gates' crossing at 0.39 V at ss, where the latch had little gain and the noise estimate rose to 0.39 ps, so its pmos has 10 fins and the gates cross near 0.3 V.

Slew compared across the turn-back
----------------------------------

The agreement figure first compared the slew slope over the same fixed cycles (4 to 14) as loop.slew_ps_per_cycle, and at ss it came out at 32 %. The preset code ran 2.3 MHz above 3.2 GHz, because the straight line through codes 256 and 768 misses the bend of the tuning curve, so the slew crossed zero at cycle 9.3, and the transistor detector turned back one cycle before the model (+1.8 ps from the bisected switching point). Cycles 11 to 14 then held a turn-back that differs by one cycle between the two. The slope is now compared from cycle 4 up to the first edge where either record's code steps back by a whole proportional step, which is cycles 4 to 14 at tt and 4 to 10 at ss and ff (loop runs made by signoff sim while designing, before the matched detector inputs).

Planted faults that the benches could not finish
------------------------------------------------

In the first clean-clone CI run with the two circuit faults (commit a780ea4), neither was counted as caught. In the run of commit deb9489 the bias fault was caught at every corner. With the bias bypass at one fin the model bench printed lock times of 8.4 to 10 µs at every corner, but at ss and ff it went on to measure the transfer of a loop that had not settled and stopped, so signoff took no value from those runs. The settled records now start once a cold start has stayed in acquisition or tracking, and a loop that cannot be measured leaves bandwidth, peaking, bias_jitter and jitter without a figure while the lock rows keep theirs. With the output driver's pmos at two fins the duty bench's oscillator start at ss hit "timestep too small" at the initial point for all three start kicks: the operating point's matrix went singular at the buffer's second stage, whose two cross-coupled pairs were left to find their own balance. A fourth start kick now also sets both pairs to opposite rails. It is tried only after the other three fail, so the design's own runs start as before; with it the fault's duty bench at ss gives 43.1 to 45.1 % over its 17 runs (signoff sim of the duty bench at ss on a patched copy while designing), and the clean-clone CI run of commit c86255f counted both circuit faults as caught.

Coupling resistors left out of the jitter estimate
--------------------------------------------------

The first jitter estimate read .noise of the buffer's transistors only, and put the two 200 kΩ coupling resistors at about 0.1 ps from kT/C on the 4 fF input node with the ring's full swing. The gates behind the coupling capacitors swing less and more slowly than the ring, so the same noise voltage moves their crossings further. The estimate now reads each resistor's noise voltage at its free gate with .noise and divides it by the gate's slew as the amplifier's output crosses mid-rail. The buffer's share at ss rose from 0.23 ps (make jitter on a clean clone of commit a780ea4) to 0.30 ps (make jitter on a clean clone of commit 53544fb), and the estimated jitter at ss from 1.45 ps to 1.47 ps (clean-clone CI runs of commits a780ea4 and c86255f).

Logic missed setup by 1.6 ns at the slow corner
-----------------------------------------------

The first run of the kit's stock flow on the loop logic left a setup slack of -1.57 ns at the slow corner (SS Liberty, 0.63 V, 100 °C), with the route clean and hold met. The flow's synthesis maps every adder to a chain of full-adder cells and flattens the design before mapping, so the two loop steps, which are computed for both values of early so that early only selects at the end, were merged and early went in at the head of an 18-bit ripple carry. The path from early then ran 2.9 ns after its 1.25 ns input delay. The flow now leaves the adders to abc, which maps them for the 2.5 ns period, and keeps the two loop steps whole, as the first synthesis script did. The slack became +0.31 ns at the slow corner and +0.74 ns at the fast one. With the adders left to abc but the loop steps flattened, it was +0.07 ns. All three are scratch runs of the flow while designing, timed one corner at a time with the bench's own script.

The flow took the caller's corner
---------------------------------

`make jitter CORNER=ss` and `make loop CORNER=ss` stopped in synthesis on a fresh clone, at `read_liberty` with no file. Both targets build the routed logic first, and make hands its command-line variables to every make below it through MAKEFLAGS, so CORNER=ss overrode the flow's own CORNER = WC. `make test` sets no corner, so CI never saw it. flow/run.sh now starts the flow's make without MAKEFLAGS and without the project's own variables, and tests/test_flow.py runs the flow target under `make CORNER=ss MODE=div6` against a stand-in flow that records how it sees CORNER.

The lock flag waited for the weight on the corners' tables
----------------------------------------------------------

The first half-rate calibration raised the flag within 1.27 to 1.56 µs on the model's own tables, but on the parameters that the model bench takes from the schematic blocks at tt it came at 1.35 to 2.40 µs, and the noiseless ÷6 run lost lock about 650 cycles into track. With the corners' noise the settled loop spends about 10 % of its decisions at w = 4, so a window that restarted whenever w rose above 2 was restarted up to 13 times after the phase had settled (458 cycles at tt, ÷6, seed 2), and the boost, which fires in settled loops too, needed 64 decisions at w = 1 to return. The noiseless ÷6 loop cycles in runs of 3, 4, 6 and 5 equal decisions within 0.5 ps, so a sign-history rule that waited for a run of one or two took it for a swinging loop. The lock window now restarts only above w = 4, an acquisition's boost returns after 64 decisions at w ≤ 2, and the sign history counts runs of up to four as short. The flag then came within 1.09 to 1.50 µs at tt, ss and ff and every noiseless run kept lock (model bench at each corner on commit ca00a17, and the model with the logic copy on the same parameters).

The sign history dropped lock too late
--------------------------------------

With ki and kr written to 15 while locked, the loop first cycles in runs of four to six equal decisions for up to 250 decisions and then swings by up to 2.3 ns, and the sign history dropped lock 366 to 631 cycles after the write, against the logic bench's 256. A settled loop at twice the estimated rms at the detector went up to 287 decisions without a short run, so no sign-history limit could both fall in time and keep lock there (104 gain-write runs and 302 million settled decisions in the model with the logic copy). Track now also drops lock when the integer part of acc swings by more than 16 LSB within a lock window, which settled loops never exceed 2 LSB, and lock falls 2 to 5 cycles after the write.

The half-rate pin stalled the oscillator start at ff
----------------------------------------------------

The oscillator decks first loaded the divider's new half output with the logic pin itself, a kit BUFx8. At ff the osc, duty and model benches then stopped on a time step too small some 0.3 to 0.9 ns into their transients (at band 6 code 1023 in the osc bench), on nets of the tuning chain far from the pin, while tt and ss ran (clean-clone CI run of commit 34eb912). The decks start the ring from a running snapshot, and the kit cell's internal nodes had no place in it, so its output fought the initial conditions of the half-rate buffer ahead of it. Without the cell, or without those initial conditions, the failing deck ran. The decks now load half with the pin's input capacitance from the kit's Liberty (0.88 fF) besides its wire, and the transistor loop, which needs no snapshot, keeps the kit cell.

The divider bench ran over its time
-----------------------------------

The first divider bench loaded div and divb with the whole detector, took 50 steps a clock cycle and ran twelve output periods at each ratio. At ff, 105 °C, 0.665 V and R -15 % it spent 148 s of CPU, 117 s of it in the three divider runs, because the detector's 65 devices doubled the cost of every Newton iteration. The detector's pins are now 0.3 fF capacitors each, above its 0.27 fF small-signal input at mid-swing, the runs take 30 steps a cycle, which gave the same counts as 50, and one settling period and six counted periods. The bench then takes 44, 47 and 48 s at tt, ss and ff (signoff sim of the divider bench while designing, schematic).

Uniform band steps closed the top overlap
-----------------------------------------

The first widened band table gave every step 16.0 to 16.4 % at ff, which placed both crossings with margin, but adjacent upper bands then overlapped by as little as 2.4 % either side of their centre at ff and 2.6 % at tt, against the 3 % that the band search needs. The fine range shrinks from 26 % at band 0 to 21 % at band 7 at ff, because vring rises up the bands and the DAC sources lose headroom, so a uniform step eats the top overlap. The band legs now taper the steps at ff from 16.4 % in the low bands to 15.1 % at band 7. The overlap is then 3.0 % or more either side at tt, ss and ff, and at ff band 7's top cold with high resistors reaches 4.26 GHz while band 0's bottom hot with low resistors stays at 2.25 GHz (osc and osc_range benches on the schematic).

The loop bench outran its time on the widened band table
---------------------------------------------------------

With the band mirror re-sized, 3.2 GHz lies in band 4, and the loop bench walked from band 5 with one more settling run and two more oscillator points before its preset. Its 72-cycle transient also took 27 CPU-minutes or more where it took about 23 on the first band table. In `signoff run signoff/wootick.toml --release` on a clean clone of commit 7ab6e9f, beside the modes and wire-load sweeps, all three corners stopped at the bench's 45 minutes, and so did the six runs of ÷6 and ÷10 that `make modes` started at six at a time beside the crossings and wire-load sweeps, and both runs of ÷8 after them. The walk now starts at band 4, which gives the same preset at every corner, because band 5 holds 3.2 GHz at no code above 64, and a loop bench run may take an hour. Runs beside other work must still be spread so that no more of them run at once than there are cores.

Lock flag came late after a start near half a period
----------------------------------------------------

On the widened band table the model bench flagged lock at 1.628 µs at ss at divide by 6 (seed 4), against the plan's 1.6 µs, and the crossings run gave 1.613 µs at ff, 105 °C, 0.665 V and 1.605 µs at ss with R and C -15 %. The frequency step leaves the phase anywhere within half a reference period, and that run began 1.16 ns from lock. There the detector's sign flips as the phase crosses the wrap, each flip halved w, and within four decisions w was 32. The loop then slewed 1.25 ns the long way at w = 32 to 128, the three doublings on the way switched the KR boost on, and the flag waited for the boost's return. Three changes were tried first, in the model's logic copy on the parameters of the schematic blocks (scratch runs while designing, seeds 1 to 64 at ss, divide by 6): the boost exemption kept for the whole opening slew, ending below w = 16, left the worst flag at 1.68 µs; the same with w_max at 128 gave 1.63 µs over seeds 1 to 16; a cap of w = 8 or 32 on the integral step during the opening slew gave 1.70 and 1.72 µs. Holding w over the first eight decisions of the acquisition brought the worst at ss, divide by 6 to 1.49 µs, but one run of 32 at ff with R and C +15 % at divide by 10 still came at 1.62 µs, from a boost that noise switched on after the loop had settled. The bias settles in 140 ns at worst, so the bias wait is now 64 cycles rather than 80, and with both changes every run of seeds 1 to 32 at tt, ss, ff and three of the crossings flagged within 1.57 µs in those scratch runs (rtl/README.md, Acquisition). The clean-clone CI run of commit 0503cf9 then flagged within 1.21, 1.33 and 1.28 µs at tt, ss and ff, but the crossings run of commit 1e74dbd flagged at 1.637 µs at ff, 105 °C, 0.665 V, divide by 6, seed 3, where the scratch run of the same seed gave 1.41 µs. The scratch runs took a pickled copy of the block parameters, whose rms at the detector differed from the bench's in the fourth digit, and the flag's tail moves with such differences; the difference was not traced, and that crossing stands in signoff/pending. The logic copy's stimuli that were timed to the 80-cycle wait (the bias sags, the forced decision runs and three targets at the ends of the range) and the bias of the logic bench's step_retry case were moved with it. Of the step_retry biases tried, several between 430 and 525 ns left the step at code 0 of band 4 with the target just below it, and the loop did not lock within 2 µs, because the watchdog takes 1024 cycles there; the design's bias settles in 140 ns at worst.

The loop bench read a locked loop as unlocked at ff
---------------------------------------------------

In the clean-clone CI run of commit 7cb5959 the loop bench at ff printed locked = 0 with the phase error within 2.7 ps over the last 16 cycles and every count exact. It counted output edges in each divided period from the divided edges after the first reference edge, but picked the window's periods by their index among all divided edges. At ff two divided edges came before the first reference edge, so the window lost two periods and held 13 of the 14 that the bench asked for. The window's periods are now counted from the divided edges within half a reference period of its first and last reference edges, and all 15 must hold exactly the ratio (tests/test_loop.py). Read again with this count, the same run's waveforms hold 15 periods of 8 output edges at tt, ss and ff, and a loop bench run at ff on commit cd1f8cf read locked = 1.

Gate leakage walked the DAC current after fast fell
---------------------------------------------------

Once fast fell, the gate leakage of the band legs on the filtered nbias crossed the 3.3 MΩ filter resistor. It is 0.1 to 0.55 nA at 105 °C, and highest in the low bands, where more legs are off. The DAC current then walked down by 24, 46 and 15 LSB at tt, ss and ff at the 3.2 GHz point, and by 54 LSB at ss with R and C 15 % low, with time constants of 95 to 175 µs, so a hold that began right after lock missed its count. The filter is now 130 kΩ and 160 pF (7.7 kHz). The bias output leg and the bypass are four times wider, so the capacitor still settles within the bias wait. The walk is now 1.3, 2.1 and 1.0 LSB at tt, ss and ff, and at most 2.4 LSB at the crossings, with time constants of 15 to 28 µs, within 0.1 % of the band current in every band. The chain's noise into vring at 1 MHz rose by 1.4 to 3.4 %, bias_settling moved by under 1 ns (140.5 ns at ss), and the bias draws 0.85 mA more at tt. These are schematic figures from wootick/chain.py at each corner and crossing, run from a scratch driver while designing. A cascode bias for the legs' upper devices was not taken, because the upper and lower devices share their gate, so an unfiltered gate on the upper devices passes a large part of the bias noise, and a gate on a filtered node of its own leaks through its own resistor.

Disabled logic showed its enable low in the loop deck
-----------------------------------------------------

In the d_cosim run the logic's flops are cleared only on a falling rst_n, and the loop deck held reset low from the operating point, so no falling edge came and control.enable, and with it en, read 0 until the first reference edge. The deck now starts reset high and lowers it at 10 ps, so en is high before the gates that show the presets open at about 60 ps.

The loop deck's operating point failed at ff with the wider bias leg
--------------------------------------------------------------------

In the clean-clone CI run of commit c01342d the loop bench stopped at ff on its first deck: the operating point of the whole loop failed through gmin and source stepping, and the transient's own operating point then failed with a time step too small. The same deck with the bias of the 3.3 MΩ filter converged by dynamic gmin stepping. With the fourfold output leg, ngspice's first Newton iteration from zero left a state from which its gmin steps did not recover. Starting straight from gmin stepping (``.options noopiter``) converges to the same nbias, 312.28 mV, and the settling run then ran to its end (scratch runs of that deck at ff). The loop deck now skips the first iteration at every corner.

Bandwidth above 20 MHz at ff with R and C +15 %
-----------------------------------------------

The crossings runs of commits 1e74dbd and ecbf257 gave the model a bandwidth of 20.59 and 20.40 MHz at ff with every resistor and capacitor 15 % high, at the noise scale that halves the rms at the detector, against the specification's 20 MHz. The oscillator's fine step is largest there (0.97 MHz), and at low noise the bang-bang gain is high. Halving KI, KR or both, each a power of two, either left the bandwidth above 20 MHz, raised the peaking above 2.5 dB, or made the lock flag later than 1.6 µs (doc/attempts). The gain that the settled loop sees also depends on how often a run of equal signs doubles w, and at half the rms the loop sat at w = 2 for 17 % of its decisions. The weight now doubles after nine equal signs, not eight. On the block parameters of this crossing (scratch runs of the model while designing, on the logic of commit 75f9098) the bandwidth fell to 18.51 MHz with 1.41 dB of peaking, and to 13.6 and 9.8 MHz at the estimate and at twice the rms. The crossings run of commit 2195924 read the same 18.51 MHz there, and 8.47 to 18.51 MHz over every crossing and noise scale. Over seeds 1 to 32 at ÷6, ÷8 and ÷10 at ss, ss at 0 °C, ff at 105 °C and 0.665 V, and ff with R and C +15 %, every lock flag came within 1.48 µs, as before. The bang-bang loop's pull-in range, about 1/(2·Nerr), shrinks from 6.2 to 5.6 %, still more than three times the frequency step's residue of about 1.5 %.

Kit cells inside the strobe blocks came in with another pin order
-----------------------------------------------------------------

The first delay line ended in two kit root buffers and the first line detector used kit flip-flops. signoff builds the bench netlist from the kit's extracted view (asap7sc7p5t_28_L.sp), whose subcircuits list VSS and VDD first, while the blocks were written to the CDL pin order, and the decks also include the CDL view, so ngspice kept whichever definition came first. The roots of clk_i and clk_q now sit outside the line, in the decks, as clk_out's root does, and the detector's nine flip-flops are a transistor flop of its own (line_flop), written as the bang-bang detector's retiming flop is.

The strobe deck found no operating point
----------------------------------------

The first strobe deck drove the buffer with sines and failed its operating point. The buffer's self-biased input stage sits at its trip point at DC, so out and outb rest near mid-rail, and the line's drivers, which latch on rising edges, have no single solution there. The deck now starts the buffer's second and third stages at the rails, as the tuning decks do. A ceiling of 6.9 ps on the time step then lost the step at about 2.6 ns at 2.4 GHz, and 4 ps holds.

The line's current settles in 2 ns, not 1 ns
--------------------------------------------

A 64-code step of the line DAC leaves 1.2 LSB at 1 ns and 0.1 LSB at 2 ns at tt (scratch runs of the line DAC and line). The detector samples 0.2 to 0.6 ns after the reference edge that wrote the code, so a decision sees part of the previous code. Near lock the two codes differ by one LSB and the dither stays about the switching point, but the near-band search overshoots, and the bench's near-lock runs take 16 reference cycles to settle within 16 codes.

The strobe bench gave no figure at ss or ff
-------------------------------------------

In the clean-clone CI run of commit ae496e7 the strobe bench stopped at ss on its table, because at 4.0 GHz the line gives no edges at code 0: the starved stages no longer swing far enough for the next stage to trip. Scratch runs of the line while it was designed found the same at ss 0 °C, at ss with R and C 15 % low at 4.0 GHz and at ff with R and C 15 % high. A search from the minimum never reaches code 0, but the table needs it, and a line drifting long in track would stop there. At ff the near-lock run at 2.4 GHz lost its time step at 17 ns. Neither is mended yet, and the bench's rows stand in signoff/pending.

The standby bench lost its netlist check and then its operating point
---------------------------------------------------------------------

In the clean-clone CI run of commit ae496e7 the standby bench stopped at once: it checked its netlist with the osc bench's list of cells, which now asks for line_input, the load that stands for the line in the loop's benches and that the whole PLL does not use. The check now takes each bench's own list. The whole PLL with en low then found no operating point: with the ring stopped the buffer's self-biased stages sit at their trip points, and with the bias off the line DAC carries no current, so vline floats toward vdd. Removing the line, its DAC or the detector alone let it converge. The deck now leads the buffer's later stages to the rails and vline to vdd with .nodeset, and gives 0.149 mW at tt (signoff sim of the standby bench on the working tree after commit 5e421a6, schematic), against 0.147 mW before the strobe.
