* ideal stand-in for the benches: gains 12/(12 + n0 + ... + n(s-1)) at code s, code 7 as code 6, one pole at 500 MHz, 0.1 mA from vdd
* the deck sets n0 to n5, cubic (the third-order term, in 1/A^2) and rnoise (a noisy resistor on each output)

.subckt fine_vga inp inn outp outn g0 g1 g2 iref vdd vss
vsp inp vss 0
vsn inn vss 0
bxp vss xp i = i(vsp)
rxp xp vss 1 noisy=0
cxp xp vss 3.183099e-10
bxn vss xn i = i(vsn)
rxn xn vss 1 noisy=0
cxn xn vss 3.183099e-10
bcode code vss v = u(v(g0)-0.5*v(vdd)) + 2*u(v(g1)-0.5*v(vdd)) + 4*u(v(g2)-0.5*v(vdd))
bcount count vss v = 12 + {n0}*u(v(code)-0.5) + {n1}*u(v(code)-1.5) + {n2}*u(v(code)-2.5) + {n3}*u(v(code)-3.5) + {n4}*u(v(code)-4.5) + {n5}*u(v(code)-5.5)
bop outp vss i = (v(xp) + {cubic} * v(xp)^3) * 12 / v(count)
bon outn vss i = (v(xn) + {cubic} * v(xn)^3) * 12 / v(count)
rnp outp vss {rnoise}
rnn outn vss {rnoise}
rsupply vdd vss 18k noisy=0
rref vdd iref 100k noisy=0
.ends fine_vga
