* loop gain of both common-mode loops by double injection at each amplifier's output

.param vicm=1.0 vocm=0.9 idc_least=5e-05 idc_most=0.0003 csrc=1e-13 cload=5e-13
.param sel = 0
.param idc = {idc_least + sel * (idc_most - idc_least)}
.include netlist/tia.spice

* the block with each loop broken at its amplifier's output, oa1 to g5 and oa2 to gp
.subckt tia_loops inp inn outp outn vocm vicm iref vdd vss
xpair inp inn outp outn tail vss tia_pair
xtail tail g5 nb vss tia_tail
xloads outp outn iref vdd tia_loads
xsources inp inn gp vdd tia_sources
xbias iref nb vdd vss tia_bias
xstartup gp g5 nb icm iref vdd vss tia_startup
xamp_out vocm ocm oa1 nb vdd vss tia_amp_out
xamp_in vicm icm oa2 nb vdd vss tia_amp_in
xfeedback outp inp outn inn vss tia_feedback
xsense outp outn inp inn ocm icm vocm vicm vss tia_sense
xcf inp outp inn outn tia_cf
xcc g5 vss tia_cc
vsx1 oa1 j1 0
vinj1 j1 g5 dc 0 ac 0
iinj1 0 j1 dc 0 ac 0
vsx2 oa2 j2 0
vinj2 j2 gp dc 0 ac 0
iinj2 0 j2 dc 0 ac 0
.ends tia_loops

xdut inp inn outp outn vocm vicm iref vdd vss tia_loops

vdd vdd 0 {vdd}
vss vss 0 0
vvocm vocm 0 {vocm}
vvicm vicm 0 {vicm}
iref iref 0 dc 10u
vsp inp sp 0
bsp sp 0 i = {idc} * tanh(max(v(sp), 0) / 0.05)
vsn inn sn 0
bsn sn 0 i = {idc} * tanh(max(v(sn), 0) / 0.05)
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
  foreach n 1 2
    alter @v.xdut.vinj{$n}[acmag] = 1
    ac dec 40 1k 1g
    if $n = 1
      let tv = -v(xdut.oa1) / v(xdut.g5)
    else
      let tv = -v(xdut.oa2) / v(xdut.gp)
    end
    set voltage = $curplot
    alter @v.xdut.vinj{$n}[acmag] = 0
    alter @i.xdut.iinj{$n}[acmag] = 1
    ac dec 40 1k 1g
    let ti = -i(v.xdut.vsx{$n}) / i(v.xdut.vinj{$n})
    alter @i.xdut.iinj{$n}[acmag] = 0
    let tvv = {$voltage}.tv
    let t = (tvv * ti - 1) / (tvv + ti + 2)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    meas ac t0 find tdb at=1k
    meas ac fu when tdb = 0 fall=1
    meas ac ph find tph when tdb = 0 fall=1
    echo "loop{$n}_t0_db = $&t0"
    let value = fu / 1e6
    echo "loop{$n}_fu_mhz = $&value"
    let value = 180 + ph
    echo "loop{$n}_pm_deg = $&value"
  end
end
.endc

.end
