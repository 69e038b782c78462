* ideal stand-in for the TIA benches: rt from each input to its output through two poles, rin from each input to the midpoint, common modes held by second-order loops
* the deck sets rt, rin, pole, damping, outshift and inshift (the common modes less vocm and vicm), outfollow and infollow (their share of a step of vocm and vicm), inputgm, cmpole, outdamping, indamping, supply, offset, cubic (in 1/V^2) and railed

.subckt tia inp inn outp outn vocm vicm iref vdd vss
* signal path
rdiff inp inn {2*rin}
bsignal vss s1 i = {rt/rin}*(v(inn)-v(inp)) - v(s2)
rs1 s1 vss {0.5/damping} noisy=0
cs1 s1 vss {0.1591549430919/pole}
bs2 vss s2 i = v(s1)
cs2 s2 vss {0.1591549430919/pole}
boutp outp vss v = v(o2) + (v(s2) + {cubic}*v(s2)^3 + {offset})/2
boutn outn vss v = v(o2) - (v(s2) + {cubic}*v(s2)^3 + {offset})/2

* output common mode
bo1 vss o1 i = ({railed} ? v(vdd) : {vocm} + {outfollow}*(v(vocm) - {vocm}) + {outshift}) - v(o2)
ro1 o1 vss {0.5/outdamping} noisy=0
co1 o1 vss {0.1591549430919/cmpole}
bo2 vss o2 i = v(o1)
co2 o2 vss {0.1591549430919/cmpole}

* input common mode
bi1 vss i1 i = ({railed} ? 0 : {vicm} + {infollow}*(v(vicm) - {vicm}) + {inshift}) - v(i2)
ri1 i1 vss {0.5/indamping} noisy=0
ci1 i1 vss {0.1591549430919/cmpole}
bi2 vss i2 i = v(i1)
ci2 i2 vss {0.1591549430919/cmpole}
bsourcep vdd inp i = {inputgm}*(v(i2) - (v(inp)+v(inn))/2)
bsourcen vdd inn i = {inputgm}*(v(i2) - (v(inp)+v(inn))/2)

bsupply vdd vss i = {supply}
rref vdd iref 100k noisy=0
.ends tia
