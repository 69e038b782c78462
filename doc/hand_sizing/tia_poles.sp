* the two poles of the tia: node admittances read at 100 MHz, then the second-order response they make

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
iinp inp 0 dc 0 ac 0.5
iinn inn 0 dc 0 ac 0.5 180
cinp inp 0 {csrc}
cinn inn 0 {csrc}
clp outp 0 {cload}
cln outn 0 {cload}
.nodeset v(outp)={vocm} v(outn)={vocm} v(inp)={vicm} v(inn)={vicm}

* Rf, a sense resistor and Cf alone
vrf rf_a 0 0.1
xrf_0 rf_a rf_m 0 sky130_fd_pr__res_high_po w=2 l=37.6
xrf_1 rf_m 0 0 sky130_fd_pr__res_high_po w=2 l=37.6
vrs rs_a 0 0.1
xrs rs_a 0 0 sky130_fd_pr__res_high_po w=0.35 l=26.3
vcf cf_a 0 0 ac 0
xcf cf_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

.control
foreach setting 0 1
  alterparam sel = $setting
  reset
  op
  let gf = -i(vrf) / 0.1
  let gi = -i(vrs) / 0.1 + @m.xdut.xsources.xmpp_0.msky130_fd_pr__pfet_01v8[gds] * 6
  let gm = @m.xdut.xpair.xm1_0.msky130_fd_pr__nfet_01v8[gm] * 4
  let go = -i(vrs) / 0.1 + (@m.xdut.xpair.xm1_0.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xloads.xm3_0.msky130_fd_pr__pfet_01v8[gds]) * 4
  set gfv = "$&gf"
  set giv = "$&gi"
  set gmv = "$&gm"
  set gov = "$&go"
  alter vcf ac = 1
  ac lin 1 100meg 100meg
  alter vcf ac = 0
  let gf = $gfv
  let gi = $giv
  let gm = $gmv
  let go = $gov
  let w = 2 * pi * 1e8
  let cf = mag(i(vcf)) / w
  let k = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let y = -1 / (v(inp) - v(inn))
  * the feedback branch from the input node's admittance y = yi + yf (1 - k)
  let a = 1 - k
  let cfb = (real(y) - gi - gf * real(a)) / (-w * imag(a))
  let yf = gf + j(w * cfb)
  let yo = (yf - gm) / k - yf
  let cin = imag(y - yf * a) / w
  let cout = imag(yo) / w
  let d0 = gi * go + gi * gf + go * gf + gm * gf
  let d1 = gi * cout + cin * go + gi * cfb + cin * gf + go * cfb + cout * gf + gm * cfb
  let d2 = cin * cout + cin * cfb + cout * cfb
  let f0 = sqrt(d0 / d2) / (2 * pi)
  let q = sqrt(d0 * d2) / d1
  let b = 1 - 1 / (2 * q * q)
  let f3 = f0 * sqrt(b + sqrt(b * b + 1))
  let value = real(cf) * 1e15
  echo "cf_ff = $&value"
  let value = real(cfb) * 1e15
  echo "feedback_ff = $&value"
  let value = real(cin) * 1e15
  echo "input_ff = $&value"
  let value = real(cout) * 1e15
  echo "output_ff = $&value"
  let value = real(f0) / 1e6
  echo "f0_mhz = $&value"
  let value = real(q)
  echo "q = $&value"
  let value = real(f3) / 1e6
  echo "f3_mhz = $&value"
  * the same without Cf
  let cfb = cfb - cf
  let d1 = gi * cout + cin * go + gi * cfb + cin * gf + go * cfb + cout * gf + gm * cfb
  let d2 = cin * cout + cin * cfb + cout * cfb
  let value = real(sqrt(d0 * d2) / d1)
  echo "q_without_cf = $&value"
end
.endc

.end
