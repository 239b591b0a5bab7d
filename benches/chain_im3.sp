eritia whole-chain two-tone, rf tones at lo + 3 and lo + 5 MHz, equal emf per tone
.include spice/tia.spice
.include spice/vm.spice
.include spice/eritia.spice

.param per = {1/0.9e9}
.param edge = 50p
.param width = {per/4 - edge}

* emf per tone, set by the chain command from the model's gain for the
* optimum level at the i output
.param emf = 30m

vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg

* four-phase clock through 50 ohm, phase 0 high at the operating point
vck0 cks0 0 pulse({vdd} 0 {width + edge} {edge} {edge} {per - width - 2*edge} {per})
vck1 cks1 0 pulse(0 {vdd} {1*per/4} {edge} {edge} {width} {per})
vck2 cks2 0 pulse(0 {vdd} {2*per/4} {edge} {edge} {width} {per})
vck3 cks3 0 pulse(0 {vdd} {3*per/4} {edge} {edge} {width} {per})
rck0 cks0 ck0 50
rck1 cks1 ck1 50
rck2 cks2 ck2 50
rck3 cks3 ck3 50

* two-tone rf source, 100 ohm differential, ac-coupled
vrfp3 rfsp rfsp5 sin(0 {emf/2} 903meg)
vrfp5 rfsp5 0 sin(0 {emf/2} 905meg)
vrfn3 rfsn rfsn5 sin(0 {-emf/2} 903meg)
vrfn5 rfsn5 0 sin(0 {-emf/2} 905meg)
rrfp rfsp rfa 50
rrfn rfsn rfb 50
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

* adc load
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
save v(outip) v(outin)

* two periods of the tones after 1 us, four times the lo start-up time
* constant; the measurement fits the remaining tail out
tran 2p 3u 1u 5p
let vout = v(outip) - v(outin)
wrdata chain.dat vout

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
