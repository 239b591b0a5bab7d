eritia model, tia two-tone at stepped levels with the 3 sigma output offset, 120 and 500 ohm per side
.include spice/tia.spice
.include benches/model/fixture.inc
.option klu

.param rs = 120
.param a3 = 0.1 a5 = 0.1

* 3 sigma output offset, the largest of tt, ss_cold and ff_hot in tia_offset
* (30 samples), rounded up, differential
.param voff = 0.06

* two-tone source at the vcmi level, rs per side, no coupling capacitor
ecm sc 0 vcmi 0 1
vsp3 sp sp5 dc 0 ac 0.5 sin(0 {a3/2} 3meg)
vsp5 sp5 sc dc 0 sin(0 {a5/2} 5meg)
vsn3 sn sn5 dc 0 ac -0.5 sin(0 {-a3/2} 3meg)
vsn5 sn5 sc dc 0 sin(0 {-a5/2} 5meg)
rsp sp vgp {rs}
rsn sn vgn {rs}

* offset current into one virtual ground, which moves outp toward vss
ioffset 0 vgp dc {voff / 2500}

xdut vgp vgn vgp vgn vgp vgn outp outn cm cm vocm bn bp vdd 0 tia

* adc load
cl1 outp 0 2p
cl2 outn 0 2p
rl outp outn 10k

.option reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

foreach drive 120 500
  alterparam rs = $drive
  foreach peak 0.075 0.106 0.15 0.212 0.25 0.3 0.35 0.4 0.45 0.5 0.56 0.63 0.71

    * scale each tone to its peak at the output
    alterparam a3 = 0.1
    alterparam a5 = 0.1
    reset
    ac lin 3 3meg 5meg
    let h = abs(v(outp) - v(outn))
    let amp3 = $peak / h[0]
    let amp5 = $peak / h[2]
    alterparam a3 = $&amp3
    alterparam a5 = $&amp5

    * two periods of the tones after ten times the output-stage gate time constant
    reset
    tran 1n 6u 4u 1n
    let vout = v(outp) - v(outn)
    wrdata steps_{$drive}_{$peak}.dat vout
  end
end

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
