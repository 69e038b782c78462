* mismatch bench of the fine-gain VGA

xdut inp inn outp outn c0 c1 c2 c3 c4 c5 iref vdd vss fine_vga

vdd vdd 0 {vdd}
vss vss 0 0
iref iref 0 dc 10u

iinp 0 inp dc 0 ac 0.5
iinn 0 inn dc 0 ac 0.5 180

vlp lp 0 {vocm}
rlp lp outp {rload}
vln ln 0 {vocm}
rln ln outn {rload}

vc0 d0 0 0
rc0 d0 c0 1k
vc1 d1 0 0
rc1 d1 c1 1k
vc2 d2 0 0
rc2 d2 c2 1k
vc3 d3 0 0
rc3 d3 c3 1k
vc4 d4 0 0
rc4 d4 c4 1k
vc5 d5 0 0
rc5 d5 c5 1k

.control
op
let level = v(vdd)
set high = "$&level"
set last = 0
foreach setting 0 1 2 3 4 5
  if $setting > 0
    alter vc$last dc = $high
    set last = $setting
  end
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
let held = worst <= 0.3
echo "gain0_db = $gain0"
echo "worst_step_err_db = $&worst"
echo "steps_held = $&held"
.endc

.end
