eritia start-up, supply ramp with the lo stopped
.include spice/tia.spice
.include spice/vm.spice
.include spice/eritia.spice
.include benches/startup_fixture.inc
.option klu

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

* reference port at rest, 100 ohm differential, ac-coupled
rxp 0 xa 50
rxn 0 xb 50
cxp xa xp 100p
cxn xb xn 100p

* vm_ctrl after reset, every select and the enable low through 1 kohm
rsel0 0 sel0 1k
rsel1 0 sel1 1k
rsel2 0 sel2 1k
rsel3 0 sel3 1k
rsel4 0 sel4 1k
rsel5 0 sel5 1k
rsel6 0 sel6 1k
rsel7 0 sel7 1k
rsel8 0 sel8 1k
rsel9 0 sel9 1k
rsel10 0 sel10 1k
rsel11 0 sel11 1k
rsel12 0 sel12 1k
rsel13 0 sel13 1k
rsel14 0 sel14 1k
rsel15 0 sel15 1k
rsel16 0 sel16 1k
rsel17 0 sel17 1k
rsel18 0 sel18 1k
rsel19 0 sel19 1k
rvmen 0 vmen 1k

xdut rfp rfn xp xn ck0 ck1 ck2 ck3 iref
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 vmen
+ outip outin outqp outqn vocm vdd 0 eritia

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

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
