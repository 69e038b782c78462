* noise bench of the fine-gain VGA

xdut inp inn outp outn g0 g1 g2 iref vdd vss fine_vga

vdd vdd 0 {vdd}
vss vss 0 0
iref iref 0 dc 10u

iinp 0 inp dc 0 ac 0.5
iinn 0 inn dc 0 ac 0.5 180

vlp lp 0 {vocm}
rlp lp outp {rload}
vln ln 0 {vocm}
rln ln outn {rload}

vg0 d0 0 0
rg0 d0 g0 1k
vg1 d1 0 0
rg1 d1 g1 1k
vg2 d2 0 0
rg2 d2 g2 1k

hp sensep 0 vlp 1
hdiff sense sensep vln -1

.control
noise v(sense) iinp lin 1 10meg 10meg
setplot noise1
let density = onoise_spectrum * 1e12
echo "out_noise_pa = $&density"
.endc

.end
