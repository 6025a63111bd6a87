* ngspice exits 0 with an error line
v1 a 0 1
r1 a 0 1k
.control
op
wrdata missing.dat v(nowhere)
.endc
.end
