* mismatch bench of the fine-gain VGA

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
  ac lin 1 1meg 1meg
  let gain = db(i(vln) - i(vlp))
  set gain$setting = "$&gain"
end
let worst = 0
let step = $gain0 - $gain1
echo "step_db = $&step"
let error = abs(step - 2)
if error > worst
  let worst = error
end
let step = $gain1 - $gain2
echo "step_db = $&step"
let error = abs(step - 2)
if error > worst
  let worst = error
end
let step = $gain2 - $gain3
echo "step_db = $&step"
let error = abs(step - 2)
if error > worst
  let worst = error
end
let step = $gain3 - $gain4
echo "step_db = $&step"
let error = abs(step - 2)
if error > worst
  let worst = error
end
let step = $gain4 - $gain5
echo "step_db = $&step"
let error = abs(step - 2)
if error > worst
  let worst = error
end
let step = $gain5 - $gain6
echo "step_db = $&step"
let error = abs(step - 2)
if error > worst
  let worst = error
end
let held = worst <= 0.3
echo "gain0_db = $gain0"
echo "worst_step_err_db = $&worst"
echo "steps_held = $&held"
.endc

.end
