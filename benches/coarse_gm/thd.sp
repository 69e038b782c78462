* distortion bench of the coarse Gm stage

xdut inp inn outp outn c1 c2 c3 iref vbp vdd vss coarse_gm
xbias vbp ib vddb vss coarse_gm_bias

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
iref iref 0 dc 10u
ib ib 0 dc 10u

vsp sp 0 dc {vicm} sin({vicm} 25m 10meg 0 0 0)
rsp sp inp {rsrc}
vsn sn 0 dc {vicm} sin({vicm} 25m 10meg 0 0 180)
rsn sn inn {rsrc}

vlp lp 0 {vocm}
rlp lp outp {rload}
vln ln 0 {vocm}
rln ln outn {rload}

vc1 d1 0 0
rc1 d1 c1 1k
vc2 d2 0 0
rc2 d2 c2 1k
vc3 d3 0 0
rc3 d3 c3 1k

.control
* A Hann window over the two analysed periods brings the integrands to zero at both ends, so a 0.1 ns step gives
* the harmonics that a 0.02 ns step over five periods gave without it. The window scales every harmonic alike.
tran 0.1n 300n 100n 0.1n
let output = i(vln) - i(vlp)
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
let thd = 10 * log10((h2 + h3 + h4 + h5) / h1)
echo "thd_db = $&thd"
.endc

.end
