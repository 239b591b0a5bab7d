eritia switched from the receive mode to the cancel mode and back, as vm_ctrl loads a code at sld
.include spice/tia.spice
.include spice/vm.spice
.include spice/eritia.spice

.param per = {1/0.9e9}
.param edge = 50p
.param width = {per/4 - edge}
.param emf = 12m
.param angle = 0
.param xemf = 0.15
.param sel0 = 0
.param sel1 = 0
.param sel2 = 0
.param sel3 = 0
.param sel4 = 0
.param sel5 = 0
.param sel6 = 0
.param sel7 = 0
.param sel8 = 0
.param sel9 = 0
.param sel10 = 0
.param sel11 = 0
.param sel12 = 0
.param sel13 = 0
.param sel14 = 0
.param sel15 = 0
.param sel16 = 0
.param sel17 = 0
.param sel18 = 0
.param sel19 = 0
.param vmen = 1
.param enable_at = 0.4u
.param disable_at = 1.2u
.param step = 100p

vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg

* four-phase clock through 50 ohm
* phase 0 starts high, so the operating point already joins the rf nodes to
* the i path and charges the rf coupling to vcmi, which would otherwise settle
* through rf with a time constant of about 0.25 us after the lo starts
vck0 cks0 0 pulse({vdd} 0 {width + edge} {edge} {edge} {per - width - 2*edge} {per})
vck1 cks1 0 pulse(0 {vdd} {1*per/4} {edge} {edge} {width} {per})
vck2 cks2 0 pulse(0 {vdd} {2*per/4} {edge} {edge} {width} {per})
vck3 cks3 0 pulse(0 {vdd} {3*per/4} {edge} {edge} {width} {per})
rck0 cks0 ck0 50
rck1 cks1 ck1 50
rck2 cks2 ck2 50
rck3 cks3 ck3 50

* self-interference at the rf port, 100 ohm differential, ac-coupled
vrfp rfsp 0 sin(0 {emf/2} 905meg 0 0 {angle})
vrfn rfsn 0 sin(0 {-emf/2} 905meg 0 0 {angle})
rrfp rfsp rfa 50
rrfn rfsn rfb 50
crfp rfa rfp 100p
crfn rfb rfn 100p

* reference, 100 ohm differential, ac-coupled
vxp xsp 0 sin(0 {xemf/2} 905meg)
vxn xsn 0 sin(0 {-xemf/2} 905meg)
rxp xsp xa 50
rxn xsn xb 50
cxp xa xp 100p
cxn xb xn 100p

* vm_ctrl's outputs step to the code at enable_at and back to reset at disable_at
vsel0 ss0 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel0*vdd} {disable_at} {sel0*vdd} {disable_at + step} 0)
rsel0 ss0 sel0 1k
vsel1 ss1 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel1*vdd} {disable_at} {sel1*vdd} {disable_at + step} 0)
rsel1 ss1 sel1 1k
vsel2 ss2 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel2*vdd} {disable_at} {sel2*vdd} {disable_at + step} 0)
rsel2 ss2 sel2 1k
vsel3 ss3 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel3*vdd} {disable_at} {sel3*vdd} {disable_at + step} 0)
rsel3 ss3 sel3 1k
vsel4 ss4 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel4*vdd} {disable_at} {sel4*vdd} {disable_at + step} 0)
rsel4 ss4 sel4 1k
vsel5 ss5 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel5*vdd} {disable_at} {sel5*vdd} {disable_at + step} 0)
rsel5 ss5 sel5 1k
vsel6 ss6 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel6*vdd} {disable_at} {sel6*vdd} {disable_at + step} 0)
rsel6 ss6 sel6 1k
vsel7 ss7 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel7*vdd} {disable_at} {sel7*vdd} {disable_at + step} 0)
rsel7 ss7 sel7 1k
vsel8 ss8 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel8*vdd} {disable_at} {sel8*vdd} {disable_at + step} 0)
rsel8 ss8 sel8 1k
vsel9 ss9 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel9*vdd} {disable_at} {sel9*vdd} {disable_at + step} 0)
rsel9 ss9 sel9 1k
vsel10 ss10 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel10*vdd} {disable_at} {sel10*vdd} {disable_at + step} 0)
rsel10 ss10 sel10 1k
vsel11 ss11 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel11*vdd} {disable_at} {sel11*vdd} {disable_at + step} 0)
rsel11 ss11 sel11 1k
vsel12 ss12 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel12*vdd} {disable_at} {sel12*vdd} {disable_at + step} 0)
rsel12 ss12 sel12 1k
vsel13 ss13 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel13*vdd} {disable_at} {sel13*vdd} {disable_at + step} 0)
rsel13 ss13 sel13 1k
vsel14 ss14 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel14*vdd} {disable_at} {sel14*vdd} {disable_at + step} 0)
rsel14 ss14 sel14 1k
vsel15 ss15 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel15*vdd} {disable_at} {sel15*vdd} {disable_at + step} 0)
rsel15 ss15 sel15 1k
vsel16 ss16 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel16*vdd} {disable_at} {sel16*vdd} {disable_at + step} 0)
rsel16 ss16 sel16 1k
vsel17 ss17 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel17*vdd} {disable_at} {sel17*vdd} {disable_at + step} 0)
rsel17 ss17 sel17 1k
vsel18 ss18 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel18*vdd} {disable_at} {sel18*vdd} {disable_at + step} 0)
rsel18 ss18 sel18 1k
vsel19 ss19 0 pwl(0 0 {enable_at} 0 {enable_at + step} {sel19*vdd} {disable_at} {sel19*vdd} {disable_at + step} 0)
rsel19 ss19 sel19 1k
vvmen sen 0 pwl(0 0 {enable_at} 0 {enable_at + step} {vmen*vdd} {disable_at} {vmen*vdd} {disable_at + step} 0)
rvmen sen vmen 1k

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
save v(outip) v(outin) v(outqp) v(outqn) v(vocm)
tran 2p 2u 0.2u 5p
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
let ci = (v(outip) + v(outin)) / 2 - v(vocm)
let cq = (v(outqp) + v(outqn)) / 2 - v(vocm)
wrdata switch.dat vi vq ci cq

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
