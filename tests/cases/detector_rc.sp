* a plain rc that runs
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 10n
wrdata ok.dat v(b)
.endc
.end
