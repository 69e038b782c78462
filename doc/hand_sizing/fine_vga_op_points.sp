* operating points of the hand sizing

vdd vdd 0 {vdd}

i1 vdd g1 6.7u
x1 g1 g1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
i2 vdd g2 2.1u
x2 g2 g2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
ip gp 0 10u
xp gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
isw vdd dsw 6.7u
xsw dsw vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

.control
op
let vgs_unit = v(g1)
let vdsat_unit = @m.x1.msky130_fd_pr__nfet_01v8[vdsat]
let gm_id_unit = @m.x1.msky130_fd_pr__nfet_01v8[gm] / 6.7u
let cgg_unit_ff = @m.x1.msky130_fd_pr__nfet_01v8[cgg] * 1e15
let vgs_unit_low = v(g2)
let gm_id_unit_low = @m.x2.msky130_fd_pr__nfet_01v8[gm] / 2.1u
let vsg_bias = v(vdd) - v(gp)
let vdsat_bias = @m.xp.msky130_fd_pr__pfet_01v8[vdsat]
let switch_drop_mv = v(dsw) * 1e3
print vgs_unit vdsat_unit gm_id_unit cgg_unit_ff vgs_unit_low gm_id_unit_low vsg_bias vdsat_bias switch_drop_mv
.endc

.end
