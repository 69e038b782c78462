* ideal stand-in for the gain bench: gains 12/12 to 12/38, one pole at 500 MHz, 0.1 mA from vdd

.subckt fine_vga inp inn outp outn c0 c1 c2 c3 c4 c5 iref vdd vss
vsp inp vss 0
vsn inn vss 0
bxp vss xp i = i(vsp)
rxp xp vss 1
cxp xp vss 3.183099e-10
bxn vss xn i = i(vsn)
rxn xn vss 1
cxn xn vss 3.183099e-10
bcount count vss v = 12 + 3*u(v(c0)-0.5*v(vdd)) + 4*u(v(c1)-0.5*v(vdd)) + 5*u(v(c2)-0.5*v(vdd)) + 6*u(v(c3)-0.5*v(vdd)) + 8*u(v(c4)-0.5*v(vdd)) + 10*u(v(c5)-0.5*v(vdd))
bop outp vss i = v(xp) * 12 / v(count)
bon outn vss i = v(xn) * 12 / v(count)
rsupply vdd vss 18k
rref vdd iref 100k
.ends fine_vga
