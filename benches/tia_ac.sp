eritia tia ac transimpedance and -3 dB bandwidth at 500 ohm and 120 ohm per side
.include spice/tia.spice
.include benches/tia_fixture.inc
.option klu

.param rs = 500
.param apk = 0
.param offset_on = 0

* 3 sigma output offset, as in tia_im3
.param voff = 0.06

* source at the vcmi level with no coupling capacitor, rs per side, 1 V
* differential emf for ac, one tone for the output peak
ecm sc 0 vcmi 0 1
vsp sp sc dc 0 ac 0.5 sin(0 {apk/2} 4meg)
vsn sn sc dc 0 ac -0.5 sin(0 {-apk/2} 4meg)
rsp sp vgp {rs}
rsn sn vgn {rs}

* offset current into one virtual ground, which moves outp toward vss
ioffset 0 vgp dc {offset_on * voff / 2500}

xdut vgp vgn vgp vgn vgp vgn outp outn cm cm vocm bn bp vdd 0 tia

.control
set num_threads=1

* operating point of every ota device, for the headroom figure
op
show m : vds vdsat id > show.txt

* differential output over differential source current (emf / 2 rs); with
* no coupling capacitor the 100 kHz reference sits on the flat band
ac dec 50 100k 1g
let zt = db((v(outp) - v(outn)) * 2 * 500)
let bw = 0
meas ac zref find zt at=100k
meas ac bw when zt=zref-3 fall=1
if bw <= 0
  echo "error: no -3 dB point at 500 ohm"
  quit 1
end
let zt_dbohm = zref
let bw_mhz = bw / 1e6
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"

alterparam rs = 120
reset
ac dec 50 100k 1g
let zt = db((v(outp) - v(outn)) * 2 * 120)
let bw = 0
meas ac zref find zt at=100k
meas ac bw when zt=zref-3 fall=1
if bw <= 0
  echo "error: no -3 dB point at 120 ohm"
  quit 1
end
let zt_120_dbohm = zref
let bw_120_mhz = bw / 1e6
echo "zt_120_dbohm = $&zt_120_dbohm"
echo "bw_120_mhz = $&bw_120_mhz"

* one tone at 120 ohm whose peak is that of two tones at the model's optimum
* level, with the offset; the run stops at the trough, where the offset adds
* to the swing, and the ota is shown again
ac lin 1 4meg 4meg
let popt = 0.53
let h = abs(v(outp) - v(outn))
let amp = 2 * popt / h
alterparam apk = $&amp
alterparam offset_on = 1
reset
tran 1n 3u 2u 1n
let vd = v(outp) - v(outn)
let peak_v = vecmin(vd)
let target = 0.999 * peak_v
let tpeak = 0
meas tran tpeak when vd=$&target fall=last
if tpeak <= 2u
  echo "error: no output peak in the last microsecond"
  quit 1
end
echo "peak_diff_v = $&peak_v"
reset
tran 1n $&tpeak 0 1n
show m : vds vdsat id > show_peak.txt

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
