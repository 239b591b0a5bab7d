eritia receive path without the vm, 905 MHz tone downconverted to I and Q at 5 MHz
.include spice/tia.spice
.include spice/eritia.spice
.include benches/receiver_drive.inc
.option klu

.param per = {1/0.9e9}
.param edge = 50p
.param width = {per/4 - edge}
.param emf = 6m
.param angle = 0
* the gain settles past 100 ns at every locked corner (doc/sweeps/settling.txt)
.param settle = 100n
.param window = 100n
.csparam tstart = {settle}
.csparam tstop = {settle + window}

xdut rfp rfn ck0 ck1 ck2 ck3 iref bbip bbin bbqp bbqn outip outin outqp outqn vocm vdd 0 eritia_rx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(outip) v(outin) v(outqp) v(outqn) v(rfsp) v(rfsn)
tran 2p $&tstop $&tstart 5p
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
let vemf = v(rfsp) - v(rfsn)
wrdata receiver.dat vi vq vemf

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
