eritia tia two-tone im3, 3 and 5 MHz at 250 mV peak differential each at the output
.include spice/tia.spice
.include benches/tia_fixture.inc

.param rs = 500
.param a3 = 0.1
.param a5 = 0.1

* two tones per side, antiphase, rs per side, ac-coupled
vsp3 sp sp5 dc 0 ac 0.5 sin(0 {a3/2} 3meg)
vsp5 sp5 0 dc 0 sin(0 {a5/2} 5meg)
vsn3 sn sn5 dc 0 ac -0.5 sin(0 {-a3/2} 3meg)
vsn5 sn5 0 dc 0 sin(0 {-a5/2} 5meg)
rsp sp sa {rs}
rsn sn sb {rs}
csp sa vgp 10n
csn sb vgn 10n

xdut vgp vgn vgp vgn outp outn cm cm vcm bn bp vdd 0 tia

.option reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* scale each tone to 250 mV at the output, at 500 and then 120 ohm
foreach drive 500 120
  alterparam rs = $drive
  alterparam a3 = 0.1
  alterparam a5 = 0.1
  reset
  ac lin 3 3meg 5meg
  let h = abs(v(outp) - v(outn))
  let amp3 = 0.25 / h[0]
  let amp5 = 0.25 / h[2]
  alterparam a3 = $&amp3
  alterparam a5 = $&amp5
  reset
  tran 1n 3u 2u 1n
  let vout = v(outp) - v(outn)
  if $drive = 500
    wrdata im3.dat vout
  else
    wrdata im3_120.dat vout
  end
end
.endc
.end
