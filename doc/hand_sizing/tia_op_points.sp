* operating points of the tia hand sizing

.param vicm=1.0 vocm=0.9 idc_least=5e-05 idc_most=0.0003 csrc=1e-13 cload=5e-13
.param sel = 0
.param idc = {idc_least + sel * (idc_most - idc_least)}
.include netlist/tia.spice

xdut inp inn outp outn vocm vicm iref vdd vss tia

vdd vdd 0 {vdd}
vss vss 0 0
vvocm vocm 0 {vocm}
vvicm vicm 0 {vicm}
iref iref 0 dc 10u
vsp inp sp 0
bsp sp 0 i = {idc} * tanh(max(v(sp), 0) / 0.05)
vsn inn sn 0
bsn sn 0 i = {idc} * tanh(max(v(sn), 0) / 0.05)
.nodeset v(outp)={vocm} v(outn)={vocm} v(inp)={vicm} v(inn)={vicm}

* Rf and a sense resistor alone, 0.1 V across each
vrf rf_a 0 0.1
xrf_0 rf_a rf_m 0 sky130_fd_pr__res_high_po w=2 l=37.6
xrf_1 rf_m 0 0 sky130_fd_pr__res_high_po w=2 l=37.6
vrs rs_a 0 0.1
xrs rs_a 0 0 sky130_fd_pr__res_high_po w=0.35 l=26.3

.control
foreach setting 0 1
  alterparam sel = $setting
  reset
  op
  let rf_kohm = -0.1 / i(vrf) / 1e3
  echo "rf_kohm = $&rf_kohm"
  let rsense_kohm = -0.1 / i(vrs) / 1e3
  echo "rsense_kohm = $&rsense_kohm"
  let idc_ua = i(vsp) * 1e6
  echo "idc_ua = $&idc_ua"
  let idd_less_ma = (-i(vdd) - i(vsp) - i(vsn)) * 1e3
  echo "idd_less_ma = $&idd_less_ma"
  let out_cm = (v(outp) + v(outn)) / 2
  echo "out_cm = $&out_cm"
  let in_cm = (v(inp) + v(inn)) / 2
  echo "in_cm = $&in_cm"
  let tail_ua = (@m.xdut.xtail.xm5c_0.msky130_fd_pr__nfet_01v8[id] * 2 + @m.xdut.xtail.xm5f_0.msky130_fd_pr__nfet_01v8[id] * 6) * 1e6
  echo "tail_ua = $&tail_ua"
  let mp_ua = @m.xdut.xsources.xmpp_0.msky130_fd_pr__pfet_01v8[id] * 6 * 1e6
  echo "mp_ua = $&mp_ua"
  let load_ua = @m.xdut.xloads.xm3_0.msky130_fd_pr__pfet_01v8[id] * 4 * 1e6
  echo "load_ua = $&load_ua"
  let pair_gm_ms = @m.xdut.xpair.xm1_0.msky130_fd_pr__nfet_01v8[gm] * 4 * 1e3
  echo "pair_gm_ms = $&pair_gm_ms"
  let pair_gds_us = @m.xdut.xpair.xm1_0.msky130_fd_pr__nfet_01v8[gds] * 4 * 1e6
  echo "pair_gds_us = $&pair_gds_us"
  let load_gds_us = @m.xdut.xloads.xm3_0.msky130_fd_pr__pfet_01v8[gds] * 4 * 1e6
  echo "load_gds_us = $&load_gds_us"
  let mp_gds_us = @m.xdut.xsources.xmpp_0.msky130_fd_pr__pfet_01v8[gds] * 6 * 1e6
  echo "mp_gds_us = $&mp_gds_us"
  let mp_gm_ms = @m.xdut.xsources.xmpp_0.msky130_fd_pr__pfet_01v8[gm] * 6 * 1e3
  echo "mp_gm_ms = $&mp_gm_ms"
  let g5 = v(xdut.g5)
  echo "g5 = $&g5"
  let gp = v(xdut.gp)
  echo "gp = $&gp"
  let tail = v(xdut.tail)
  echo "tail = $&tail"
  let vds_m1 = abs(@m.xdut.xpair.xm1_0.msky130_fd_pr__nfet_01v8[vds])
  echo "vds_m1 = $&vds_m1"
  let vdsat_m1 = @m.xdut.xpair.xm1_0.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vdsat_m1 = $&vdsat_m1"
  let vds_m2 = abs(@m.xdut.xpair.xm2_0.msky130_fd_pr__nfet_01v8[vds])
  echo "vds_m2 = $&vds_m2"
  let vdsat_m2 = @m.xdut.xpair.xm2_0.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vdsat_m2 = $&vdsat_m2"
  let vds_m5c = abs(@m.xdut.xtail.xm5c_0.msky130_fd_pr__nfet_01v8[vds])
  echo "vds_m5c = $&vds_m5c"
  let vdsat_m5c = @m.xdut.xtail.xm5c_0.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vdsat_m5c = $&vdsat_m5c"
  let vds_m5f = abs(@m.xdut.xtail.xm5f_0.msky130_fd_pr__nfet_01v8[vds])
  echo "vds_m5f = $&vds_m5f"
  let vdsat_m5f = @m.xdut.xtail.xm5f_0.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vdsat_m5f = $&vdsat_m5f"
  let vds_m3 = abs(@m.xdut.xloads.xm3_0.msky130_fd_pr__pfet_01v8[vds])
  echo "vds_m3 = $&vds_m3"
  let vdsat_m3 = @m.xdut.xloads.xm3_0.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vdsat_m3 = $&vdsat_m3"
  let vds_m4 = abs(@m.xdut.xloads.xm4_0.msky130_fd_pr__pfet_01v8[vds])
  echo "vds_m4 = $&vds_m4"
  let vdsat_m4 = @m.xdut.xloads.xm4_0.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vdsat_m4 = $&vdsat_m4"
  let vds_mp = abs(@m.xdut.xsources.xmpp_0.msky130_fd_pr__pfet_01v8[vds])
  echo "vds_mp = $&vds_mp"
  let vdsat_mp = @m.xdut.xsources.xmpp_0.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vdsat_mp = $&vdsat_mp"
  let vds_mr = abs(@m.xdut.xbias.xmr.msky130_fd_pr__pfet_01v8[vds])
  echo "vds_mr = $&vds_mr"
  let vdsat_mr = @m.xdut.xbias.xmr.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vdsat_mr = $&vdsat_mr"
  let vds_mb = abs(@m.xdut.xbias.xmb.msky130_fd_pr__pfet_01v8[vds])
  echo "vds_mb = $&vds_mb"
  let vdsat_mb = @m.xdut.xbias.xmb.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vdsat_mb = $&vdsat_mb"
  let vds_mn = abs(@m.xdut.xbias.xmn.msky130_fd_pr__nfet_01v8[vds])
  echo "vds_mn = $&vds_mn"
  let vdsat_mn = @m.xdut.xbias.xmn.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vdsat_mn = $&vdsat_mn"
  let vds_out_mt = abs(@m.xdut.xamp_out.xmt.msky130_fd_pr__nfet_01v8[vds])
  echo "vds_out_mt = $&vds_out_mt"
  let vdsat_out_mt = @m.xdut.xamp_out.xmt.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vdsat_out_mt = $&vdsat_out_mt"
  let vds_out_ma = abs(@m.xdut.xamp_out.xma.msky130_fd_pr__nfet_01v8[vds])
  echo "vds_out_ma = $&vds_out_ma"
  let vdsat_out_ma = @m.xdut.xamp_out.xma.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vdsat_out_ma = $&vdsat_out_ma"
  let vds_out_mb = abs(@m.xdut.xamp_out.xmb.msky130_fd_pr__nfet_01v8[vds])
  echo "vds_out_mb = $&vds_out_mb"
  let vdsat_out_mb = @m.xdut.xamp_out.xmb.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vdsat_out_mb = $&vdsat_out_mb"
  let vds_out_mla = abs(@m.xdut.xamp_out.xmla.msky130_fd_pr__pfet_01v8[vds])
  echo "vds_out_mla = $&vds_out_mla"
  let vdsat_out_mla = @m.xdut.xamp_out.xmla.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vdsat_out_mla = $&vdsat_out_mla"
  let vds_out_mlb = abs(@m.xdut.xamp_out.xmlb.msky130_fd_pr__pfet_01v8[vds])
  echo "vds_out_mlb = $&vds_out_mlb"
  let vdsat_out_mlb = @m.xdut.xamp_out.xmlb.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vdsat_out_mlb = $&vdsat_out_mlb"
  let vds_out_mlc = abs(@m.xdut.xamp_out.xmlc.msky130_fd_pr__pfet_01v8[vds])
  echo "vds_out_mlc = $&vds_out_mlc"
  let vdsat_out_mlc = @m.xdut.xamp_out.xmlc.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vdsat_out_mlc = $&vdsat_out_mlc"
  let vds_out_mna = abs(@m.xdut.xamp_out.xmna.msky130_fd_pr__nfet_01v8[vds])
  echo "vds_out_mna = $&vds_out_mna"
  let vdsat_out_mna = @m.xdut.xamp_out.xmna.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vdsat_out_mna = $&vdsat_out_mna"
  let vds_out_mnb = abs(@m.xdut.xamp_out.xmnb.msky130_fd_pr__nfet_01v8[vds])
  echo "vds_out_mnb = $&vds_out_mnb"
  let vdsat_out_mnb = @m.xdut.xamp_out.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vdsat_out_mnb = $&vdsat_out_mnb"
  let vds_out_mld = abs(@m.xdut.xamp_out.xmld.msky130_fd_pr__pfet_01v8[vds])
  echo "vds_out_mld = $&vds_out_mld"
  let vdsat_out_mld = @m.xdut.xamp_out.xmld.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vdsat_out_mld = $&vdsat_out_mld"
  let vds_in_mt = abs(@m.xdut.xamp_in.xmt.msky130_fd_pr__nfet_01v8[vds])
  echo "vds_in_mt = $&vds_in_mt"
  let vdsat_in_mt = @m.xdut.xamp_in.xmt.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vdsat_in_mt = $&vdsat_in_mt"
  let vds_in_ma = abs(@m.xdut.xamp_in.xma.msky130_fd_pr__nfet_01v8[vds])
  echo "vds_in_ma = $&vds_in_ma"
  let vdsat_in_ma = @m.xdut.xamp_in.xma.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vdsat_in_ma = $&vdsat_in_ma"
  let vds_in_mb = abs(@m.xdut.xamp_in.xmb.msky130_fd_pr__nfet_01v8[vds])
  echo "vds_in_mb = $&vds_in_mb"
  let vdsat_in_mb = @m.xdut.xamp_in.xmb.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vdsat_in_mb = $&vdsat_in_mb"
  let vds_in_mla = abs(@m.xdut.xamp_in.xmla.msky130_fd_pr__pfet_01v8[vds])
  echo "vds_in_mla = $&vds_in_mla"
  let vdsat_in_mla = @m.xdut.xamp_in.xmla.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vdsat_in_mla = $&vdsat_in_mla"
  let vds_in_mlb = abs(@m.xdut.xamp_in.xmlb.msky130_fd_pr__pfet_01v8[vds])
  echo "vds_in_mlb = $&vds_in_mlb"
  let vdsat_in_mlb = @m.xdut.xamp_in.xmlb.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vdsat_in_mlb = $&vdsat_in_mlb"
  let vds_in_mlc = abs(@m.xdut.xamp_in.xmlc.msky130_fd_pr__pfet_01v8[vds])
  echo "vds_in_mlc = $&vds_in_mlc"
  let vdsat_in_mlc = @m.xdut.xamp_in.xmlc.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vdsat_in_mlc = $&vdsat_in_mlc"
  let vds_in_mna = abs(@m.xdut.xamp_in.xmna.msky130_fd_pr__nfet_01v8[vds])
  echo "vds_in_mna = $&vds_in_mna"
  let vdsat_in_mna = @m.xdut.xamp_in.xmna.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vdsat_in_mna = $&vdsat_in_mna"
  let vds_in_mnb = abs(@m.xdut.xamp_in.xmnb.msky130_fd_pr__nfet_01v8[vds])
  echo "vds_in_mnb = $&vds_in_mnb"
  let vdsat_in_mnb = @m.xdut.xamp_in.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vdsat_in_mnb = $&vdsat_in_mnb"
  let vds_in_mld = abs(@m.xdut.xamp_in.xmld.msky130_fd_pr__pfet_01v8[vds])
  echo "vds_in_mld = $&vds_in_mld"
  let vdsat_in_mld = @m.xdut.xamp_in.xmld.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vdsat_in_mld = $&vdsat_in_mld"
end
.endc

.end
