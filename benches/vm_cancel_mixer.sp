eritia mixer into held baseband nodes, rf 45 MHz above the lo, for the cancel bench's first placement
.include spice/mixer.spice
.option klu

.param per = {1/0.9e9}
.param edge = 50p
.param width = {per/4 - edge}
.param offset = 45meg
.param emf = 12m

vdd vdd 0 {vdd}

* four-phase clock through 50 ohm, phase 0 high at the operating point
vck0 cks0 0 pulse({vdd} 0 {width + edge} {edge} {edge} {per - width - 2*edge} {per})
vck1 cks1 0 pulse(0 {vdd} {1*per/4} {edge} {edge} {width} {per})
vck2 cks2 0 pulse(0 {vdd} {2*per/4} {edge} {edge} {width} {per})
vck3 cks3 0 pulse(0 {vdd} {3*per/4} {edge} {edge} {width} {per})
rck0 cks0 ck0 50
rck1 cks1 ck1 50
rck2 cks2 ck2 50
rck3 cks3 ck3 50

xlo0 ck0 lo0 vdd 0 lo_driver
xlo1 ck1 lo1 vdd 0 lo_driver
xlo2 ck2 lo2 vdd 0 lo_driver
xlo3 ck3 lo3 vdd 0 lo_driver
cw_lo0 lo0 0 1.6f
cw_lo1 lo1 0 1.6f
cw_lo2 lo2 0 1.6f
cw_lo3 lo3 0 1.6f

* rf source, 100 ohm differential, ac-coupled
vrfp rfsp 0 sin(0 {emf/2} {0.9e9 + offset})
vrfn rfsn 0 sin(0 {-emf/2} {0.9e9 + offset})
rrfp rfsp rfa 50
rrfn rfsn rfb 50
crfp rfa rfp 100p
crfn rfb rfn 100p

xmix rfp rfn bbip bbin bbqp bbqn lo0 lo1 lo2 lo3 0 mixer

* baseband held at the tia input common mode, as in vm_block
evcmi vcmi 0 vdd 0 {5/18}
rbbip bbip vcmi 10
rbbin bbin vcmi 10
rbbqp bbqp vcmi 10
rbbqn bbqn vcmi 10
chbip bbip 0 2p
chbin bbin 0 2p
chbqp bbqp 0 2p
chbqn bbqn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(bbip) v(bbin) v(bbqp) v(bbqn) v(rfsp) v(rfsn)
tran 2p 27.3n 5n 5p
let itotal = (v(bbip) - v(bbin)) / 10
let qtotal = (v(bbqp) - v(bbqn)) / 10
let vemf = v(rfsp) - v(rfsn)
wrdata mixer.dat itotal qtotal vemf

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
