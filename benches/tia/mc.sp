* mismatch bench of the TIA

.param sel = 1
.param idc = {idc_least + sel * (idc_most - idc_least)}

xdut inp inn outp outn vocm vicm iref vdd vss tia

vdd vdd 0 {vdd}
vss vss 0 0
vvocm vocm 0 {vocm}
vvicm vicm 0 {vicm}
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

.control
op
let offset = (v(outp) - v(outn)) * 1e3
let held = abs(offset) <= 20
echo "offset_mv = $&offset"
echo "offset_held = $&held"
ac lin 1 1meg 1meg
let value = mag(v(outp) - v(outn)) / 1e3
echo "zt_kohm = $&value"
.endc

.end
