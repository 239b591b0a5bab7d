eritia cancel mode, the vm's reference and a self-interference tone at 905 MHz, three codes in turn
.include spice/tia.spice
.include spice/vm.spice
.include spice/eritia.spice
.include benches/receiver_drive.inc
.option klu

.param per = {1/0.9e9}
.param edge = 50p
.param width = {per/4 - edge}
.param emf = 12m
.param angle = 0
.param xemf = 0.15

* the code, its complement and the code turned a quarter, one window each. the first
* window follows the start-up settling, each later one the settling of a code step
.param settle = 30n
.param window = 30n
.param step = 80n
.param t1 = {settle + window}
.param t2 = {t1 + step + window}
.csparam tstart = {settle}
.csparam tfirst = {t1}
.csparam tstop = {t2 + step + window}

* level of each select in the three windows, bit k for window k
.func first(code) {code - 2 * floor(code / 2)}
.func second(code) {floor(code / 2) - 2 * floor(code / 4)}
.func third(code) {floor(code / 4)}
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

* reference, 100 ohm differential, ac-coupled
vxp xsp 0 sin(0 {xemf/2} 905meg)
vxn xsn 0 sin(0 {-xemf/2} 905meg)
rxp xsp xa 50
rxn xsn xb 50
cxp xa xp 100p
cxn xb xn 100p

* vm_ctrl's outputs for each code, stepped together as its output register loads them, through 1 kohm
vsel0 ss0 0 pwl(0 {vdd*first(sel0)} {t1} {vdd*first(sel0)} {t1 + 100p} {vdd*second(sel0)} {t2} {vdd*second(sel0)} {t2 + 100p} {vdd*third(sel0)})
rsel0 ss0 sel0 1k
vsel1 ss1 0 pwl(0 {vdd*first(sel1)} {t1} {vdd*first(sel1)} {t1 + 100p} {vdd*second(sel1)} {t2} {vdd*second(sel1)} {t2 + 100p} {vdd*third(sel1)})
rsel1 ss1 sel1 1k
vsel2 ss2 0 pwl(0 {vdd*first(sel2)} {t1} {vdd*first(sel2)} {t1 + 100p} {vdd*second(sel2)} {t2} {vdd*second(sel2)} {t2 + 100p} {vdd*third(sel2)})
rsel2 ss2 sel2 1k
vsel3 ss3 0 pwl(0 {vdd*first(sel3)} {t1} {vdd*first(sel3)} {t1 + 100p} {vdd*second(sel3)} {t2} {vdd*second(sel3)} {t2 + 100p} {vdd*third(sel3)})
rsel3 ss3 sel3 1k
vsel4 ss4 0 pwl(0 {vdd*first(sel4)} {t1} {vdd*first(sel4)} {t1 + 100p} {vdd*second(sel4)} {t2} {vdd*second(sel4)} {t2 + 100p} {vdd*third(sel4)})
rsel4 ss4 sel4 1k
vsel5 ss5 0 pwl(0 {vdd*first(sel5)} {t1} {vdd*first(sel5)} {t1 + 100p} {vdd*second(sel5)} {t2} {vdd*second(sel5)} {t2 + 100p} {vdd*third(sel5)})
rsel5 ss5 sel5 1k
vsel6 ss6 0 pwl(0 {vdd*first(sel6)} {t1} {vdd*first(sel6)} {t1 + 100p} {vdd*second(sel6)} {t2} {vdd*second(sel6)} {t2 + 100p} {vdd*third(sel6)})
rsel6 ss6 sel6 1k
vsel7 ss7 0 pwl(0 {vdd*first(sel7)} {t1} {vdd*first(sel7)} {t1 + 100p} {vdd*second(sel7)} {t2} {vdd*second(sel7)} {t2 + 100p} {vdd*third(sel7)})
rsel7 ss7 sel7 1k
vsel8 ss8 0 pwl(0 {vdd*first(sel8)} {t1} {vdd*first(sel8)} {t1 + 100p} {vdd*second(sel8)} {t2} {vdd*second(sel8)} {t2 + 100p} {vdd*third(sel8)})
rsel8 ss8 sel8 1k
vsel9 ss9 0 pwl(0 {vdd*first(sel9)} {t1} {vdd*first(sel9)} {t1 + 100p} {vdd*second(sel9)} {t2} {vdd*second(sel9)} {t2 + 100p} {vdd*third(sel9)})
rsel9 ss9 sel9 1k
vsel10 ss10 0 pwl(0 {vdd*first(sel10)} {t1} {vdd*first(sel10)} {t1 + 100p} {vdd*second(sel10)} {t2} {vdd*second(sel10)} {t2 + 100p} {vdd*third(sel10)})
rsel10 ss10 sel10 1k
vsel11 ss11 0 pwl(0 {vdd*first(sel11)} {t1} {vdd*first(sel11)} {t1 + 100p} {vdd*second(sel11)} {t2} {vdd*second(sel11)} {t2 + 100p} {vdd*third(sel11)})
rsel11 ss11 sel11 1k
vsel12 ss12 0 pwl(0 {vdd*first(sel12)} {t1} {vdd*first(sel12)} {t1 + 100p} {vdd*second(sel12)} {t2} {vdd*second(sel12)} {t2 + 100p} {vdd*third(sel12)})
rsel12 ss12 sel12 1k
vsel13 ss13 0 pwl(0 {vdd*first(sel13)} {t1} {vdd*first(sel13)} {t1 + 100p} {vdd*second(sel13)} {t2} {vdd*second(sel13)} {t2 + 100p} {vdd*third(sel13)})
rsel13 ss13 sel13 1k
vsel14 ss14 0 pwl(0 {vdd*first(sel14)} {t1} {vdd*first(sel14)} {t1 + 100p} {vdd*second(sel14)} {t2} {vdd*second(sel14)} {t2 + 100p} {vdd*third(sel14)})
rsel14 ss14 sel14 1k
vsel15 ss15 0 pwl(0 {vdd*first(sel15)} {t1} {vdd*first(sel15)} {t1 + 100p} {vdd*second(sel15)} {t2} {vdd*second(sel15)} {t2 + 100p} {vdd*third(sel15)})
rsel15 ss15 sel15 1k
vsel16 ss16 0 pwl(0 {vdd*first(sel16)} {t1} {vdd*first(sel16)} {t1 + 100p} {vdd*second(sel16)} {t2} {vdd*second(sel16)} {t2 + 100p} {vdd*third(sel16)})
rsel16 ss16 sel16 1k
vsel17 ss17 0 pwl(0 {vdd*first(sel17)} {t1} {vdd*first(sel17)} {t1 + 100p} {vdd*second(sel17)} {t2} {vdd*second(sel17)} {t2 + 100p} {vdd*third(sel17)})
rsel17 ss17 sel17 1k
vsel18 ss18 0 pwl(0 {vdd*first(sel18)} {t1} {vdd*first(sel18)} {t1 + 100p} {vdd*second(sel18)} {t2} {vdd*second(sel18)} {t2 + 100p} {vdd*third(sel18)})
rsel18 ss18 sel18 1k
vsel19 ss19 0 pwl(0 {vdd*first(sel19)} {t1} {vdd*first(sel19)} {t1 + 100p} {vdd*second(sel19)} {t2} {vdd*second(sel19)} {t2 + 100p} {vdd*third(sel19)})
rsel19 ss19 sel19 1k
vvmen sen 0 {vdd}
rvmen sen vmen 1k

xdut rfp rfn xp xn ck0 ck1 ck2 ck3 iref
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 vmen
+ outip outin outqp outqn vocm vdd 0 eritia

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vdd) v(outip) v(outin) v(outqp) v(outqn) v(rfsp) v(rfsn) v(xsp) v(xsn) i(vdd)
tran 2p $&tstop $&tstart 5p
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
let vemf = v(rfsp) - v(rfsn)
let xemf = v(xsp) - v(xsn)
wrdata cancel.dat vi vq vemf xemf
meas tran idd_avg avg i(vdd) from=$&tstart to=$&tfirst
let vsup = mean(v(vdd))
let pw = -idd_avg * vsup * 1000
echo "power_mw = $&pw"

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
