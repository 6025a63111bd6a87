* two sources in parallel abort the run
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.control
tran 1n 10n
wrdata loop.dat v(a)
.endc
.end
