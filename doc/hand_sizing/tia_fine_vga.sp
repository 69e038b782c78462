* the fine VGA into the tia, each on a supply of its own

.param vicm=1.0 vocm=0.9 cload=5e-13 code=0
.param level0 = {vdd * (code % 2)}
.param level1 = {vdd * (floor(code / 2) % 2)}
.param level2 = {vdd * floor(code / 4)}
.include netlist/fine_vga.spice
.include netlist/tia.spice

xvga inp inn ap an g0 g1 g2 irefv vddv vss fine_vga
xtia tp tn outp outn vocm vicm ireft vddt vss tia

vddv vddv 0 {vdd}
vddt vddt 0 {vdd}
vss vss 0 0
vvocm vocm 0 {vocm}
vvicm vicm 0 {vicm}
irefv irefv 0 dc 10u
ireft ireft 0 dc 10u
vg0 g0 0 {level0}
vg1 g1 0 {level1}
vg2 g2 0 {level2}
iinp 0 inp dc 0 ac 0.5
iinn 0 inn dc 0 ac 0.5 180
* the fine VGA's output currents, from the tia's inputs into its output mirror
vip tp ap 0
vin tn an 0
clp outp 0 {cload}
cln outn 0 {cload}
.nodeset v(outp)={vocm} v(outn)={vocm} v(tp)={vicm} v(tn)={vicm}

.control
foreach setting 0 6
  alterparam code = $setting
  reset
  op
  let idc_ua = (i(vip) + i(vin)) / 2 * 1e6
  echo "idc_ua = $&idc_ua"
  let in_cm_err_mv = ((v(tp) + v(tn)) / 2 - v(vicm)) * 1e3
  echo "in_cm_err_mv = $&in_cm_err_mv"
  let out_cm_err_mv = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1e3
  echo "out_cm_err_mv = $&out_cm_err_mv"
  let idd_tia_ma = -i(vddt) * 1e3
  echo "idd_tia_ma = $&idd_tia_ma"
  ac lin 1 1meg 1meg
  let current_db = db(i(vin) - i(vip))
  echo "vga_gain_db = $&current_db"
  let chain_db = db(v(outp) - v(outn))
  echo "chain_db_ohm = $&chain_db"
  let zt_kohm = mag(v(outp) - v(outn)) / mag(i(vin) - i(vip)) / 1e3
  echo "zt_kohm = $&zt_kohm"
  set vga$setting = "$&current_db"
  set chain$setting = "$&chain_db"
end
let value = $vga0 - $vga6
echo "vga_step_db = $&value"
let value = $chain0 - $chain6
echo "chain_step_db = $&value"
let value = ($chain0 - $chain6) - ($vga0 - $vga6)
echo "step_error_db = $&value"
.endc

.end
