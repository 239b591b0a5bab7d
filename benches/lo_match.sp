eritia lo drivers into the mixer gates, conduction windows under mismatch
.include spice/bias.spice
.include spice/mixer.spice
.option klu
.param per = {1/0.9e9}
.param edge = 50p
.param width = {per/4 - edge}

vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg
xbias iref vocm bn bp bnq bpq vdd 0 bias

* lo drivers on their own supply
vlo vddlo 0 {vdd}

* four-phase clock through 50 ohm
vck0 cks0 0 pulse(0 {vdd} {0*per/4} {edge} {edge} {width} {per})
vck1 cks1 0 pulse(0 {vdd} {1*per/4} {edge} {edge} {width} {per})
vck2 cks2 0 pulse(0 {vdd} {2*per/4} {edge} {edge} {width} {per})
vck3 cks3 0 pulse(0 {vdd} {3*per/4} {edge} {edge} {width} {per})
rck0 cks0 ck0 50
rck1 cks1 ck1 50
rck2 cks2 ck2 50
rck3 cks3 ck3 50

xlo0 ck0 lo0 vddlo 0 lo_driver
xlo1 ck1 lo1 vddlo 0 lo_driver
xlo2 ck2 lo2 vddlo 0 lo_driver
xlo3 ck3 lo3 vddlo 0 lo_driver

* lo lines of the floorplan, as in eritia
cw_lo0 lo0 0 1.6f
cw_lo1 lo1 0 1.6f
cw_lo2 lo2 0 1.6f
cw_lo3 lo3 0 1.6f

* mixer with rf and baseband held at the tia input common mode,
* rls / (rf + rls) of vocm
xmix rfp rfn bbip bbin bbqp bbqn lo0 lo1 lo2 lo3 0 mixer
evcmi vcmi 0 vocm 0 {5/9}

* rf through the source's 50 ohm
rrfp rfp vcmi 50
rrfn rfn vcmi 50

* baseband into a low impedance and 2 pf, near the tia inputs
rbbip bbip vcmi 10
rbbin bbin vcmi 10
rbbqp bbqp vcmi 10
rbbqn bbqn vcmi 10
chbip bbip 0 2p
chbin bbin 0 2p
chbqp bbqp 0 2p
chbqn bbqn 0 2p

* switch turn-on level from a replica of one mixer finger
xrep vcmi vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vcmi) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo) i(vlo)
op
let vton = v(vcmi) + @m.xrep.msky130_fd_pr__nfet_01v8[vth]
echo "$&vton" > turnon.txt

* three periods to settle, four measured
tran 0.5p 7.78n 3.3n 1p
wrdata lo_match.dat v(lo0) v(lo1) v(lo2) v(lo3)
wrdata lo_supply.dat v(vddlo) i(vlo)

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
