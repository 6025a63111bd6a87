* a coupling resistor and its gate alone: 200 kohm from the gate to a held output, 5 fF of gate
* capacitance and 4 fF of coupling to a held input, for the gate-noise reader
.subckt coupled a x
Rfp a x 200k
Cgate a 0 5f
.ends coupled
