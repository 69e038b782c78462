* start-up bench of the TIA

.param sel = 1
.param idc = {idc_least + sel * (idc_most - idc_least)}

xdut inp inn outp outn vocm vicm iref vdd vss tia

vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vvocm vocm 0 {vocm}
vvicm vicm 0 {vicm}
biref iref 0 i = 10u * tanh(max(v(iref), 0) / 0.05)

* the fine VGA's output devices and the reference sink nothing below a few tens of mV, as transistors would
vsp inp sp 0
bsp sp 0 i = {idc} * tanh(max(v(sp), 0) / 0.05)
vsn inn sn 0
bsn sn 0 i = {idc} * tanh(max(v(sn), 0) / 0.05)
cinp inp 0 {csrc}
cinn inn 0 {csrc}
clp outp 0 {cload}
cln outn 0 {cload}

.control
tran 5n 3u uic
let ocm = (v(outp) + v(outn)) / 2
let icm = (v(inp) + v(inn)) / 2
let outer = ocm - v(vocm)
let inner = icm - v(vicm)
meas tran out find outer at=3u
meas tran in find inner at=3u
let value = out * 1e3
echo "cm_err_mv = $&value"
let value = in * 1e3
echo "cm_err_mv = $&value"
.endc

.end
