* common-mode step bench of the TIA

.param sel = 0
.param idc = {idc_least + sel * (idc_most - idc_least)}

xdut inp inn outp outn vocm vicm iref vdd vss tia

vdd vdd 0 {vdd}
vss vss 0 0
vvocm vocm 0 pwl(0 {vocm} 2u {vocm} 2.001u {vocm + 0.05})
vvicm vicm 0 pwl(0 {vicm} 7u {vicm} 7.001u {vicm + 0.05})
iref iref 0 dc 10u

* the fine VGA's output devices sink idc down to a few tens of mV and nothing below ground, as transistors would
vsp inp sp 0
bsp sp 0 i = {idc} * tanh(max(v(sp), 0) / 0.05)
vsn inn sn 0
bsn sn 0 i = {idc} * tanh(max(v(sn), 0) / 0.05)
iinp inp 0 dc 0 ac 0.5
iinn inn 0 dc 0 ac 0.5 180
cinp inp 0 {csrc}
cinn inn 0 {csrc}
clp outp 0 {cload}
cln outn 0 {cload}
.nodeset v(outp)={vocm} v(outn)={vocm} v(inp)={vicm} v(inn)={vicm}

* A loop that settles away from its reference's step makes the run fail, since its overshoot would mean nothing.
.control
foreach setting 0 1
  alterparam sel = $setting
  reset
  tran 5n 12u
  let ocm = (v(outp) + v(outn)) / 2
  let icm = (v(inp) + v(inn)) / 2
  meas tran before find ocm at=1.99u
  meas tran most max ocm from=2u to=7u
  meas tran after find ocm at=6.99u
  let moved = after - before
  if abs(moved - 0.05) > 0.01
    echo "error: the output common mode settled $&moved V from where it stood, for a 50 mV step of vocm"
    let failed = 1 / 0
  end
  let value = (most - after) / moved * 100
  echo "overshoot_pct = $&value"
  meas tran before find icm at=6.99u
  meas tran most max icm from=7u to=12u
  meas tran after find icm at=11.99u
  let moved = after - before
  if abs(moved - 0.05) > 0.01
    echo "error: the input common mode settled $&moved V from where it stood, for a 50 mV step of vicm"
    let failed = 1 / 0
  end
  let value = (most - after) / moved * 100
  echo "overshoot_pct = $&value"
end
.endc

.end
