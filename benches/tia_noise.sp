eritia tia output noise, .noise estimate from 0.1 to 10 MHz
.include spice/tia.spice
.include benches/tia_fixture.inc

.param rs = 500

* source, rs per side, ac-coupled
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp sa {rs}
rsn sn sb {rs}
csp sa vgp 10n
csn sb vgn 10n

xdut vgp vgn vgp vgn vgp vgn outp outn cm cm vocm bn bp vdd 0 tia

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

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
