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

The detector switches when the divided edge trails the reference edge by about 16 to 31 ps at its pins, depending on the corner. About 11 ps of it is the reference buffer and the rest is the StrongARM latch's sampling delay. The loop settles at that point, so the loop bench measures the switching point at its corner by bisection on the detector alone and gives the phase error relative to it. A matched buffer on div and divb would remove most of the offset. It is not fitted yet.

The first bisection drove divb from div through an inverter, so divb fell about 5 ps after div rose (9 ps at ss), while the divider's own divb falls 1 to 2 ps before div rises. The detector compares the two, so the bisection read the switching point 5 to 9 ps early, and the locked loops at tt and ss sat 6.5 and 9 ps away from it. The bisection now drives div and divb from sources of their own that cross together. At tt it then reads 22.5 ps, within 0.3 ps of where the loop settled.

Reference edges tripped the time step
-------------------------------------

With a pulse source for the reference, ngspice stopped at ss with "Timestep too small" on the pulse's breakpoint, after 20 ns of the loop run. The reference is now a 400 MHz sine through the kit's BUFx2, which has no breakpoints and still gives the detector real edges. The start phase is aimed with the delay from the sine to the detector pin, which the detector bisection measures on the same source (27 ps at tt), since a guessed 12 ps had left the start phase 15 ps short.

Loop had not settled after 56 cycles
------------------------------------

The fixed-weight slew (w = 32, KI·w = 1/4 LSB a cycle for 12 decisions) winds acc up by about 2 to 3 LSB in the direction of the slew. At the settled KI of 1/128 the weight then hunts between 8 and 16 for 30 to 40 cycles while acc returns, and the worst error over the last 16 of 56 cycles was 9.3 ps at tt and 7.2 ps at ff (schematic loop runs made by signoff sim while designing, not kept). The loop bench now runs 72 reference cycles. In the 80-cycle clean-clone run of commit 466a934 the error stayed within 5 ps from cycle 20 at tt, 41 at ss and 39 at ff (schematic).
