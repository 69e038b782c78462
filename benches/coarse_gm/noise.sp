* noise bench of the coarse Gm stage

xdut inp inn outp outn c1 c2 c3 iref vbp vdd vss coarse_gm
xbias vbp ib vddb vss coarse_gm_bias

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
iref iref 0 dc 10u
ib ib 0 dc 10u

vsp sp 0 dc {vicm} ac 0.5
rsp sp inp {rsrc}
vsn sn 0 dc {vicm} ac 0.5 180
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

hp sensep 0 vlp 1
hdiff sense sensep vln -1

.control
op
let level = v(vdd)
alter vc1 dc = $&level
alter vc2 dc = $&level
alter vc3 dc = $&level

ac lin 1 10meg 10meg
let gm = mag(i(vln) - i(vlp))
set transconductance = "$&gm"

noise v(sense) vsp lin 1 10meg 10meg
setplot noise1

* the sources carry 1 V differential, so the transconductance is the output current per volt
let density = onoise_spectrum / $transconductance * 1e9
echo "in_noise_nv = $&density"
.endc

.end
