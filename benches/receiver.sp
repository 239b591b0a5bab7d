eritia receiver, 905 MHz tone downconverted to I and Q at 5 MHz
.include spice/tia.spice
.include spice/vm.spice
.include spice/eritia.spice

.param per = {1/0.9e9}
.param edge = 50p
.param width = {per/4 - edge}
.param emf = 6m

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

* rf source, 100 ohm differential, ac-coupled
vrfp rfsp 0 sin(0 {emf/2} 905meg)
vrfn rfsn 0 sin(0 {-emf/2} 905meg)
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

* switch turn-on level from a replica of one mixer finger, its source at
* the q inputs' level, which phase 0 leaves clear of the rf
bvcmi vcmi 0 v=(v(xdut.bbqp) + v(xdut.bbqn)) / 2
xrep vcmi vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vdd) v(outip) v(outin) v(outqp) v(outqn) v(rfsp) v(rfsn) v(vocm) v(vcmi) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) i(vdd)
op
let vton = v(vcmi) + @m.xrep.msky130_fd_pr__nfet_01v8[vth]
echo "$&vton" > turnon.txt
echo "vocm_v = $&v(vocm)"
let vcmi_v = v(vcmi)
echo "vcmi_v = $&vcmi_v"
tran 2p 400n 200n 5p
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
let vemf = v(rfsp) - v(rfsn)
wrdata receiver.dat vi vq vemf
wrdata lo.dat v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3)
meas tran idd_avg avg i(vdd) from=200n to=400n
let vsup = mean(v(vdd))
let pw = -idd_avg * vsup * 1000
echo "power_mw = $&pw"
.endc
.end
