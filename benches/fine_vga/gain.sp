* gain bench of the fine-gain VGA

xdut inp inn outp outn g0 g1 g2 iref vdd vss fine_vga

vdd vdd 0 {vdd}
vss vss 0 0
iref iref 0 dc 10u

iinp 0 inp dc 0 ac 0.5
iinn 0 inn dc 0 ac 0.5 180

vlp lp 0 {vocm}
rlp lp outp {rload}
vln ln 0 {vocm}
rln ln outn {rload}

vg0 d0 0 0
rg0 d0 g0 1k
vg1 d1 0 0
rg1 d1 g1 1k
vg2 d2 0 0
rg2 d2 g2 1k

.control
op
let level = v(vdd)
set high = "$&level"
foreach setting 0 1 2 3 4 5 6
  let code = $setting
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4)
  let level0 = bit0 * $high
  let level1 = bit1 * $high
  let level2 = bit2 * $high
  alter vg0 dc = $&level0
  alter vg1 dc = $&level1
  alter vg2 dc = $&level2
  op
  let idd = -i(vdd) * 1e3
  echo "idd_ma = $&idd"
  ac dec 40 100k 10g
  let gain = db(i(vln) - i(vlp))
  meas ac g1m find gain at=1meg
  let edge = g1m - 3
  meas ac f3db when gain = edge fall=1
  set gain$setting = "$&g1m"
  let bw = f3db / 1e6
  echo "bw_mhz = $&bw"
end
echo "gain0_db = $gain0"
let value = $gain0 - $gain1
echo "step_db = $&value"
let value = $gain1 - $gain2
echo "step_db = $&value"
let value = $gain2 - $gain3
echo "step_db = $&value"
let value = $gain3 - $gain4
echo "step_db = $&value"
let value = $gain4 - $gain5
echo "step_db = $&value"
let value = $gain5 - $gain6
echo "step_db = $&value"
.endc

.end
