* noise bench of the fine-gain VGA

xdut inp inn outp outn c0 c1 c2 c3 c4 c5 iref vdd vss fine_vga

vdd vdd 0 {vdd}
vss vss 0 0
iref iref 0 dc 10u

iinp 0 inp dc 0 ac 0.5
iinn 0 inn dc 0 ac 0.5 180

vlp lp 0 {vocm}
rlp lp outp {rload}
vln ln 0 {vocm}
rln ln outn {rload}

vc0 d0 0 0
rc0 d0 c0 1k
vc1 d1 0 0
rc1 d1 c1 1k
vc2 d2 0 0
rc2 d2 c2 1k
vc3 d3 0 0
rc3 d3 c3 1k
vc4 d4 0 0
rc4 d4 c4 1k
vc5 d5 0 0
rc5 d5 c5 1k

hp sensep 0 vlp 1
hdiff sense sensep vln -1

.control
noise v(sense) iinp lin 1 10meg 10meg
setplot noise1
let density = onoise_spectrum * 1e12
echo "out_noise_pa = $&density"
.endc

.end
