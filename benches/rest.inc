* eritia's inputs at rest: the lo stopped, the rf and reference ports quiet, the vm off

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
