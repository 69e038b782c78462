* operating points of the coarse gm hand sizing

.param vicm=1.0 vocm=0.9 rload=1000 rsrc=500
.include netlist/coarse_gm.spice

xdut inp inn outp outn c1 c2 c3 iref vbp vdd vss coarse_gm
xbias vbp ib vddb vss coarse_gm_bias

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
iref iref 0 dc 10u
ib ib 0 dc 10u
vsp inp 0 {vicm}
vsn inn 0 {vicm}
vlp lp 0 {vocm}
rlp lp outp {rload}
vln ln 0 {vocm}
rln ln outn {rload}
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0

.control
op
let gm_unit_ms = 2 * @m.xdut.xpairs.xm1_0_0.msky130_fd_pr__nfet_01v8[gm] * 1e3
let gm_id_input = @m.xdut.xpairs.xm1_0_0.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xpairs.xm1_0_0.msky130_fd_pr__nfet_01v8[id]
let gds_side_us = 2 * (@m.xdut.xpairs.xm1_0_0.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xloads.xm3_0_0.msky130_fd_pr__pfet_01v8[gds]) * 1e6
let tail_ua = 2 * @m.xdut.xtails.xm5_0_0.msky130_fd_pr__nfet_01v8[id] * 1e6
let tail_node = v(xdut.s0)
let margin_tail_mv = (abs(@m.xdut.xtails.xm5_0_0.msky130_fd_pr__nfet_01v8[vds]) - @m.xdut.xtails.xm5_0_0.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let margin_input_mv = (abs(@m.xdut.xpairs.xm1_0_0.msky130_fd_pr__nfet_01v8[vds]) - @m.xdut.xpairs.xm1_0_0.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let margin_load_mv = (abs(@m.xdut.xloads.xm3_0_0.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xloads.xm3_0_0.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let margin_mirror_mv = (abs(@m.xdut.xreference.xmb_0.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xreference.xmb_0.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let vbn = v(xdut.vbn)
let vbp = v(vbp)
let iref_pin = v(iref)
print gm_unit_ms gm_id_input gds_side_us tail_ua tail_node margin_tail_mv margin_input_mv margin_load_mv margin_mirror_mv vbn vbp iref_pin
alter vc1 dc = $&vdd
alter vc2 dc = $&vdd
alter vc3 dc = $&vdd
op
let idd_setting3_ma = -i(vdd) * 1e3
let tail_node_setting3 = v(xdut.s7)
print idd_setting3_ma tail_node_setting3
.endc

.end
