* distortion bench of the TIA

.param sel = 1
.param idc = {idc_least + sel * (idc_most - idc_least)}

xdut inp inn outp outn vocm vicm iref vdd vss tia

vdd vdd 0 {vdd}
vss vss 0 0
vvocm vocm 0 {vocm}
vvicm vicm 0 {vicm}
iref iref 0 dc 10u

.param amp = 0
* the fine VGA's output devices sink idc down to a few tens of mV and nothing below ground, as transistors would,
* with half the differential signal each
vsp inp sp 0
bsp sp 0 i = {idc} * tanh(max(v(sp), 0) / 0.05) + {amp} * sin(2 * pi * 10meg * time)
vsn inn sn 0
bsn sn 0 i = {idc} * tanh(max(v(sn), 0) / 0.05) - {amp} * sin(2 * pi * 10meg * time)
iinp inp 0 dc 0 ac 0.5
iinn inn 0 dc 0 ac 0.5 180
cinp inp 0 {csrc}
cinn inn 0 {csrc}
clp outp 0 {cload}
cln outn 0 {cload}
.nodeset v(outp)={vocm} v(outn)={vocm} v(inp)={vicm} v(inn)={vicm}

.control
* half the differential current that gives 0.5 V peak differential output at 10 MHz
ac lin 1 10meg 10meg
let half = 0.25 / mag(v(outp) - v(outn))
alterparam amp = $&half
reset
* A Hann window over the two analysed periods brings the integrands to zero at both ends, so a 0.1 ns step gives
* the harmonics that a much finer step over more periods would. The window scales every harmonic alike.
tran 0.1n 300n 100n 0.1n
let output = v(outp) - v(outn)
let window = 1 - cos(2 * pi * 5meg * (time - 100n))
let cosine = output * window * cos(2 * pi * 1 * 10meg * time)
let sine = output * window * sin(2 * pi * 1 * 10meg * time)
meas tran a1 integ cosine from=100n to=300n
meas tran b1 integ sine from=100n to=300n
let h1 = a1 * a1 + b1 * b1
let cosine = output * window * cos(2 * pi * 2 * 10meg * time)
let sine = output * window * sin(2 * pi * 2 * 10meg * time)
meas tran a2 integ cosine from=100n to=300n
meas tran b2 integ sine from=100n to=300n
let h2 = a2 * a2 + b2 * b2
let cosine = output * window * cos(2 * pi * 3 * 10meg * time)
let sine = output * window * sin(2 * pi * 3 * 10meg * time)
meas tran a3 integ cosine from=100n to=300n
meas tran b3 integ sine from=100n to=300n
let h3 = a3 * a3 + b3 * b3
let cosine = output * window * cos(2 * pi * 4 * 10meg * time)
let sine = output * window * sin(2 * pi * 4 * 10meg * time)
meas tran a4 integ cosine from=100n to=300n
meas tran b4 integ sine from=100n to=300n
let h4 = a4 * a4 + b4 * b4
let cosine = output * window * cos(2 * pi * 5 * 10meg * time)
let sine = output * window * sin(2 * pi * 5 * 10meg * time)
meas tran a5 integ cosine from=100n to=300n
meas tran b5 integ sine from=100n to=300n
let h5 = a5 * a5 + b5 * b5
let peak = sqrt(h1) / 100n
echo "out_peak_v = $&peak"
let thd = 10 * log10((h2 + h3 + h4 + h5) / h1)
echo "thd_db = $&thd"
.endc

.end
