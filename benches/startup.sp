eritia start-up, supply ramp with the lo stopped
.include spice/tia.spice
.include spice/eritia.spice
.include benches/startup_fixture.inc

vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref 10u
riref vdd iref 10meg

* clock held low through 50 ohm
rck0 0 ck0 50
rck1 0 ck1 50
rck2 0 ck2 50
rck3 0 ck3 50

* rf source at rest, 100 ohm differential, ac-coupled
rrfp 0 rfa 50
rrfn 0 rfb 50
crfp rfa rfp 100p
crfn rfb rfn 100p

xdut rfp rfn ck0 ck1 ck2 ck3 iref outip outin outqp outqn vocm vdd 0 eritia

cl1 outip 0 2p
cl2 outin 0 2p
cl3 outqp 0 2p
cl4 outqn 0 2p
rl1 outip outin 10k
rl2 outqp outqn 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(outip) v(outin) v(outqp) v(outqn) v(vocm)
tran 2n 6u 0 5n uic
wrdata startup.dat v(outip) v(outin) v(outqp) v(outqn) v(vocm)
.endc
.end
