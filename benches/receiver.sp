eritia receiver, 905 MHz tone downconverted to I and Q at 5 MHz
.include spice/tia.spice
.include spice/vm.spice
.include spice/eritia.spice
.include benches/receiver_drive.inc
.option klu

.param per = {1/0.9e9}
.param edge = 50p
.param width = {per/4 - edge}
.param emf = 6m
.param angle = 0

* the image rejection settles past 150 ns at every locked corner and the gain
* sooner (doc/sweeps/settling.txt), and a fit at the known tones needs 100 ns
.param settle = 150n
.param window = 100n
.csparam tstart = {settle}
.csparam tstop = {settle + window}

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

* switch turn-on level from a replica of one mixer finger, its source at
* the q inputs' level, which phase 0 leaves clear of the rf
bvcmi vcmi 0 v=(v(xdut.bbqp) + v(xdut.bbqn)) / 2
xrep vcmi vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vdd) v(outip) v(outin) v(outqp) v(outqn) v(rfsp) v(rfsn) v(vocm) v(vcmi) v(xdut.xrx.xfe.lo0) v(xdut.xrx.xfe.lo1) v(xdut.xrx.xfe.lo2) v(xdut.xrx.xfe.lo3) i(vdd)
op
let vton = v(vcmi) + @m.xrep.msky130_fd_pr__nfet_01v8[vth]
echo "$&vton" > turnon.txt
echo "vocm_v = $&v(vocm)"
let vcmi_v = v(vcmi)
echo "vcmi_v = $&vcmi_v"
tran 2p $&tstop $&tstart 5p
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
let vemf = v(rfsp) - v(rfsn)
wrdata receiver.dat vi vq vemf
wrdata lo.dat v(xdut.xrx.xfe.lo0) v(xdut.xrx.xfe.lo1) v(xdut.xrx.xfe.lo2) v(xdut.xrx.xfe.lo3)
meas tran idd_avg avg i(vdd) from=$&tstart to=$&tstop
let vsup = mean(v(vdd))
let pw = -idd_avg * vsup * 1000
echo "power_mw = $&pw"

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
