eritia tia ac transimpedance and -3 dB bandwidth at 500 ohm and 120 ohm per side
.include spice/tia.spice
.include benches/tia_fixture.inc

.param rs = 500

* source, rs per side, ac-coupled, 1 V differential emf
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp sa {rs}
rsn sn sb {rs}
csp sa vgp 10n
csn sb vgn 10n

xdut vgp vgn vgp vgn vgp vgn outp outn cm cm vocm bn bp vdd 0 tia

.control
set num_threads=1

* operating point of every ota device, for the headroom figure
op
show m : vds vdsat id > show.txt

* differential output over differential source current (emf / 2 rs)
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

* the 10 nF coupling sits near 130 khz at 120 ohm, so refer to 1 mhz there
alterparam rs = 120
reset
ac dec 50 100k 1g
let zt = db((v(outp) - v(outn)) * 2 * 120)
let bw = 0
meas ac zref find zt at=1meg
meas ac bw when zt=zref-3 fall=1
if bw <= 0
  echo "error: no -3 dB point at 120 ohm"
  quit 1
end
let zt_120_dbohm = zref
let bw_120_mhz = bw / 1e6
echo "zt_120_dbohm = $&zt_120_dbohm"
echo "bw_120_mhz = $&bw_120_mhz"
.endc
.end
