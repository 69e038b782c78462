* ideal stand-in for the coarse Gm benches: gm (1 + units2 c1 + units3 c2 + units4 c3), output conductance gout a unit a side, one pole at pole Hz
* the deck sets gm, gout, units2 to units4, pole, cubic (in 1/V^2), square (even order, alike on both sides), rinput (a noisy resistor in series with the input) and routput (the noise of a resistor into each output)

.subckt coarse_gm inp inn outp outn c1 c2 c3 iref vbp vdd vss
rnoise noise vss {rinput}
bx vss x i = v(inp) - v(inn) + v(noise)
rx x vss 1 noisy=0
cx x vss {0.1591549430919/pole}

bcount count vss v = 1 + {units2}*u(v(c1)-0.5*v(vdd)) + {units3}*u(v(c2)-0.5*v(vdd)) + {units4}*u(v(c3)-0.5*v(vdd))
bbiased biased vss v = u(v(vbp) - 0.25*v(vdd))
rvbp vbp vss 1meg noisy=0

bon outn vss i = {gm}*v(count)*v(biased)*(v(x)/2 + {cubic}*v(x)^3/2 + {square}*v(x)^2) + {gout}*v(count)*v(outn)
bop outp vss i = {gm}*v(count)*v(biased)*(-v(x)/2 - {cubic}*v(x)^3/2 + {square}*v(x)^2) + {gout}*v(count)*v(outp)

rsiden siden vss {routput}
gsiden outn vss siden vss {1/routput}
rsidep sidep vss {routput}
gsidep outp vss sidep vss {1/routput}

bsupply vdd vss i = 50e-6*v(count)
rref vdd iref 100k noisy=0
.ends coarse_gm

.subckt coarse_gm_bias vbp iref vdd vss
evbp vbp vss vdd vss 0.5
rref vdd iref 100k noisy=0
.ends coarse_gm_bias
