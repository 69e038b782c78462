* gain bench of the TIA

.param sel = 0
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
foreach setting 0 1
  alterparam sel = $setting
  reset
  op
  let idd = (-i(vdd) - i(vsp) - i(vsn)) * 1e3
  echo "idd_ma = $&idd"
  let error = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1e3
  echo "out_cm_err_mv = $&error"
  let error = ((v(inp) + v(inn)) / 2 - v(vicm)) * 1e3
  echo "in_cm_err_mv = $&error"
  ac dec 40 100k 10g
  let zt = mag(v(outp) - v(outn))
  let ztdb = db(zt)
  meas ac z1m find zt at=1meg
  meas ac zdb find ztdb at=1meg
  meas ac zmax max zt
  let edge = zdb - 3
  meas ac f3db when ztdb = edge fall=1
  let value = z1m / 1e3
  echo "zt_kohm = $&value"
  let value = f3db / 1e6
  echo "bw_mhz = $&value"
  let value = db(zmax / z1m)
  echo "peak_db = $&value"
  let zp = mag(v(inp)) / 0.5
  let zn = mag(v(inn)) / 0.5
  meas ac zinp find zp at=1meg
  meas ac zinn find zn at=1meg
  echo "zin_ohm = $&zinp"
  echo "zin_ohm = $&zinn"
end
.endc

.end
