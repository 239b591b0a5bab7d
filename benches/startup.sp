eritia start-up, supply ramp with the lo stopped
.include spice/tia.spice
.include spice/vm.spice
.include spice/eritia.spice
.include benches/startup_fixture.inc
.option klu

vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref 10u
riref vdd iref 10meg

* the lo stopped, the ports quiet, the vm off
.include benches/rest.inc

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
