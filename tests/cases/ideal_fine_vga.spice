* ideal stand-in for the benches: gains 12/(12 + n0 + ...), one pole at 500 MHz, 0.1 mA from vdd
* the deck sets n0 to n5, cubic (the third-order term, in 1/A^2) and rnoise (a noisy resistor on each output)

.subckt fine_vga inp inn outp outn c0 c1 c2 c3 c4 c5 iref vdd vss
vsp inp vss 0
vsn inn vss 0
bxp vss xp i = i(vsp)
rxp xp vss 1 noisy=0
cxp xp vss 3.183099e-10
bxn vss xn i = i(vsn)
rxn xn vss 1 noisy=0
cxn xn vss 3.183099e-10
bcount count vss v = 12 + {n0}*u(v(c0)-0.5*v(vdd)) + {n1}*u(v(c1)-0.5*v(vdd)) + {n2}*u(v(c2)-0.5*v(vdd)) + {n3}*u(v(c3)-0.5*v(vdd)) + {n4}*u(v(c4)-0.5*v(vdd)) + {n5}*u(v(c5)-0.5*v(vdd))
bop outp vss i = (v(xp) + {cubic} * v(xp)^3) * 12 / v(count)
bon outn vss i = (v(xn) + {cubic} * v(xn)^3) * 12 / v(count)
rnp outp vss {rnoise}
rnn outn vss {rnoise}
rsupply vdd vss 18k noisy=0
rref vdd iref 100k noisy=0
.ends fine_vga
