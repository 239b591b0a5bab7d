eritia model, mixer and lo drivers into the tia input network, rf 5 MHz above a 0.9 GHz lo
.include benches/model/fixture.inc
.option klu

.param per = {1/0.9e9}
.param edge = 50p
.param width = {per/4 - edge}
.param emf = 6m

* tia input network per side, set from the tia's input impedance: its
* admittance at the lo frequency, and the virtual ground at 5 MHz as a
* resistor and an inductor
.param cin = 4p
.param rin = 150
.param rvg = 2
.param lvg = 100n

* four-phase clock through 50 ohm, phase 0 high at the operating point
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

xlo0 ck0 lo0 vdd 0 lo_driver
xlo1 ck1 lo1 vdd 0 lo_driver
xlo2 ck2 lo2 vdd 0 lo_driver
xlo3 ck3 lo3 vdd 0 lo_driver
xmix rfp rfn bbip bbin bbqp bbqn lo0 lo1 lo2 lo3 0 mixer

* i outputs of the bias cell into diodes, as the i tia would load them
xdni bn bn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpi bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tia inputs at vcmi
evg vg 0 vcmi 0 1
cinip bbip vg {cin}
rinip bbip vg {rin}
lvgip bbip mip {lvg}
rvgip mip aip {rvg}
vaip aip vg 0
cinin bbin vg {cin}
rinin bbin vg {rin}
lvgin bbin min {lvg}
rvgin min ain {rvg}
vain ain vg 0
cinqp bbqp vg {cin}
rinqp bbqp vg {rin}
lvgqp bbqp mqp {lvg}
rvgqp mqp aqp {rvg}
vaqp aqp vg 0
cinqn bbqn vg {cin}
rinqn bbqn vg {rin}
lvgqn bbqn mqn {lvg}
rvgqn mqn aqn {rvg}
vaqn aqn vg 0

* switch turn-on level from a replica of one mixer finger
xrep vcmi vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save i(vaip) i(vain) v(rfsp) v(rfsn) v(vcmi) v(lo0) v(lo1) v(lo2) v(lo3)
op
let vton = v(vcmi) + @m.xrep.msky130_fd_pr__nfet_01v8[vth]
echo "$&vton" > turnon.txt

* the rf coupling (about 13 ns) and the input network (about 1 ns) settle
* well inside the first 100 ns
tran 2p 300n 100n 5p
let ibb = (i(vaip) - i(vain)) / 2
let vemf = v(rfsp) - v(rfsn)
wrdata mixer.dat ibb vemf
wrdata lo.dat v(lo0) v(lo1) v(lo2) v(lo3)

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
