.subckt cell a b vss
Nx b a vss vss nmos_lvt nfin=2 l=20n
.ends cell
.subckt line a e vss
x1 a b vss cell
x2 b c vss cell
xbuf c e vss pair
.ends line
.subckt pair a b vss
x1 a m vss cell
x2 m b vss cell
.ends pair
