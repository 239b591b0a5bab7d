eritia model, tia transimpedance, output noise density and input admittance at 120 and 500 ohm per side
.include spice/tia.spice
.include benches/model/fixture.inc

.param rs = 120
.param iac = 0

* source at the vcmi level with no coupling capacitor, rs per side
ecm sc 0 vcmi 0 1
vsp sp sc dc 0 ac 0.5
vsn sn sc dc 0 ac -0.5
rsp sp vgp {rs}
rsn sn vgn {rs}

* differential test current for the input admittance
iinp 0 vgp dc 0 ac {iac}
iinn 0 vgn dc 0 ac {-iac}

xdut vgp vgn vgp vgn vgp vgn outp outn cm cm vocm bn bp vdd 0 tia

* adc load
cl1 outp 0 2p
cl2 outn 0 2p
rl outp outn 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* differential output over the norton current emf / (2 rs)
ac dec 40 100k 100meg
let zt = (v(outp) - v(outn)) * 240
wrdata zt_120.dat zt
noise v(outp,outn) vsp dec 40 100k 10meg
setplot noise1
wrdata noise_120.dat onoise_spectrum
setplot noise2
echo "noise_120_total = $&onoise_total"

alterparam rs = 500
reset
ac dec 40 100k 100meg
let zt = (v(outp) - v(outn)) * 1000
wrdata zt_500.dat zt
noise v(outp,outn) vsp dec 40 100k 10meg
setplot noise3
wrdata noise_500.dat onoise_spectrum
setplot noise4
echo "noise_500_total = $&onoise_total"

* input impedance per side and transimpedance with the source removed,
* 0.5 A into each side
alterparam rs = 1e12
alterparam iac = 0.5
reset
ac dec 40 100k 5g
let zin = v(vgp) - v(vgn)
let zt = (v(outp) - v(outn)) * 2
wrdata open.dat zin zt

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
