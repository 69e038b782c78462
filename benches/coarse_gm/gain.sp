* gain bench of the coarse Gm stage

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

.control
op
let level = v(vdd)
set high = "$&level"
foreach setting 0 1 2 3
  let code = $setting
  let level1 = (code >= 1) * $high
  let level2 = (code >= 2) * $high
  let level3 = (code >= 3) * $high
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  op
  let idd = -i(vdd) * 1e3
  echo "idd_ma = $&idd"
  ac dec 40 100k 100g
  let gain = db(i(vln) - i(vlp))
  meas ac g1m find gain at=1meg
  let edge = g1m - 3
  meas ac f3db when gain = edge fall=1
  set gain$setting = "$&g1m"
  let bw = f3db / 1e6
  echo "bw_mhz = $&bw"
end
let gm0 = 10^($gain0 / 20) * 1e3
echo "gm0_ms = $&gm0"
let value = $gain1 - $gain0
echo "step_db = $&value"
let value = $gain2 - $gain1
echo "step_db = $&value"
let value = $gain3 - $gain2
echo "step_db = $&value"
.endc

.end
