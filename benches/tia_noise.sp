eritia tia output noise, .noise estimate from 0.1 to 10 MHz
.include spice/tia.spice

.param rs = 500

vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg
xbias iref vcm bn bp bnq bpq vdd 0 bias
* q outputs of the bias cell into dummy diodes, as the q tia would load them
xdn bnq bnq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp bpq bpq vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* source, rs per side, ac-coupled
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp sa {rs}
rsn sn sb {rs}
csp sa vgp 10n
csn sb vgn 10n

xdut vgp vgn vgp vgn outp outn cm cm vcm bn bp vdd 0 tia

cl1 outp 0 2p
cl2 outn 0 2p
rl outp outn 10k

.control
set num_threads=1
noise v(outp,outn) vsp dec 40 100k 10meg
setplot noise2
let vn = onoise_total * 1e6
echo "vn_uv = $&vn"
alterparam rs = 120
reset
noise v(outp,outn) vsp dec 40 100k 10meg
setplot noise4
let vn120 = onoise_total * 1e6
echo "vn_120_uv = $&vn120"
.endc
.end
