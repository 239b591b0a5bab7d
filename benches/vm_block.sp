eritia vector modulator into held baseband nodes, every group's current at each of the four phases
.include spice/vm.spice
.option klu

.param per = {1/0.9e9}
.param edge = 50p
.param width = {per/4 - edge}
* one period of the offset is 20 lo periods
.param offset = 45meg
.param emf = 0.4
.param phase = 0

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

* reference, 100 ohm differential, ac-coupled
vxp xsp 0 sin(0 {emf/2} {0.9e9 + offset})
vxn xsn 0 sin(0 {-emf/2} {0.9e9 + offset})
rxp xsp xa 50
rxn xsn xb 50
cxp xa xp 100p
cxn xb xn 100p

* selects and enable through 1 kohm, every group at one phase
vsel0 ss0 0 {vdd*(phase == 0)}
rsel0 ss0 sel0 1k
vsel1 ss1 0 {vdd*(phase == 1)}
rsel1 ss1 sel1 1k
vsel2 ss2 0 {vdd*(phase == 2)}
rsel2 ss2 sel2 1k
vsel3 ss3 0 {vdd*(phase == 3)}
rsel3 ss3 sel3 1k
vsel4 ss4 0 {vdd*(phase == 0)}
rsel4 ss4 sel4 1k
vsel5 ss5 0 {vdd*(phase == 1)}
rsel5 ss5 sel5 1k
vsel6 ss6 0 {vdd*(phase == 2)}
rsel6 ss6 sel6 1k
vsel7 ss7 0 {vdd*(phase == 3)}
rsel7 ss7 sel7 1k
vsel8 ss8 0 {vdd*(phase == 0)}
rsel8 ss8 sel8 1k
vsel9 ss9 0 {vdd*(phase == 1)}
rsel9 ss9 sel9 1k
vsel10 ss10 0 {vdd*(phase == 2)}
rsel10 ss10 sel10 1k
vsel11 ss11 0 {vdd*(phase == 3)}
rsel11 ss11 sel11 1k
vsel12 ss12 0 {vdd*(phase == 0)}
rsel12 ss12 sel12 1k
vsel13 ss13 0 {vdd*(phase == 1)}
rsel13 ss13 sel13 1k
vsel14 ss14 0 {vdd*(phase == 2)}
rsel14 ss14 sel14 1k
vsel15 ss15 0 {vdd*(phase == 3)}
rsel15 ss15 sel15 1k
vsel16 ss16 0 {vdd*(phase == 0)}
rsel16 ss16 sel16 1k
vsel17 ss17 0 {vdd*(phase == 1)}
rsel17 ss17 sel17 1k
vsel18 ss18 0 {vdd*(phase == 2)}
rsel18 ss18 sel18 1k
vsel19 ss19 0 {vdd*(phase == 3)}
rsel19 ss19 sel19 1k
ven sen 0 {vdd}
ren sen vmen 1k

xvm xp xn bbip bbin bbqp bbqn ck0 ck1 ck2 ck3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19
+ vmen vdd 0 vm

* baseband held at the tia input common mode, 5/18 of vdd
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

foreach phase 0 1 2 3
  alterparam phase = $phase
  reset
  * reset drops the save list
  save v(xp) v(xn) v(xsp) v(xsn) v(bbip) v(bbin) v(bbqp) v(bbqn)
  save v(xvm.a0) v(xvm.b0) v(xvm.a1) v(xvm.b1) v(xvm.a2) v(xvm.b2) v(xvm.a3) v(xvm.b3) v(xvm.a4) v(xvm.b4)
  save @m.xvm.xsl0.xs0p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl0.xs0n.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl0.xs1p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl0.xs1n.msky130_fd_pr__nfet_01v8[id]
  save @m.xvm.xsl0.xs2p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl0.xs2n.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl0.xs3p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl0.xs3n.msky130_fd_pr__nfet_01v8[id]
  save @m.xvm.xsl1.xs0p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl1.xs0n.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl1.xs1p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl1.xs1n.msky130_fd_pr__nfet_01v8[id]
  save @m.xvm.xsl1.xs2p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl1.xs2n.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl1.xs3p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl1.xs3n.msky130_fd_pr__nfet_01v8[id]
  save @m.xvm.xsl2.xs0p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl2.xs0n.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl2.xs1p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl2.xs1n.msky130_fd_pr__nfet_01v8[id]
  save @m.xvm.xsl2.xs2p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl2.xs2n.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl2.xs3p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl2.xs3n.msky130_fd_pr__nfet_01v8[id]
  save @m.xvm.xsl3.xs0p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl3.xs0n.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl3.xs1p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl3.xs1n.msky130_fd_pr__nfet_01v8[id]
  save @m.xvm.xsl3.xs2p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl3.xs2n.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl3.xs3p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl3.xs3n.msky130_fd_pr__nfet_01v8[id]
  save @m.xvm.xsl4.xs0p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl4.xs0n.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl4.xs1p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl4.xs1n.msky130_fd_pr__nfet_01v8[id]
  save @m.xvm.xsl4.xs2p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl4.xs2n.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl4.xs3p.msky130_fd_pr__nfet_01v8[id] @m.xvm.xsl4.xs3n.msky130_fd_pr__nfet_01v8[id]
  tran 2p 27.3n 5n 5p

  * [id] loses its sign when a switch conducts backwards, so the sign of vds is put back
  let sw0s0p = @m.xvm.xsl0.xs0p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a0) - v(bbip)) ge 0) - 1)
  let sw0s0n = @m.xvm.xsl0.xs0n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b0) - v(bbin)) ge 0) - 1)
  let sw0s1p = @m.xvm.xsl0.xs1p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a0) - v(bbqp)) ge 0) - 1)
  let sw0s1n = @m.xvm.xsl0.xs1n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b0) - v(bbqn)) ge 0) - 1)
  let sw0s2p = @m.xvm.xsl0.xs2p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a0) - v(bbin)) ge 0) - 1)
  let sw0s2n = @m.xvm.xsl0.xs2n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b0) - v(bbip)) ge 0) - 1)
  let sw0s3p = @m.xvm.xsl0.xs3p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a0) - v(bbqn)) ge 0) - 1)
  let sw0s3n = @m.xvm.xsl0.xs3n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b0) - v(bbqp)) ge 0) - 1)
  let sw1s0p = @m.xvm.xsl1.xs0p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a1) - v(bbip)) ge 0) - 1)
  let sw1s0n = @m.xvm.xsl1.xs0n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b1) - v(bbin)) ge 0) - 1)
  let sw1s1p = @m.xvm.xsl1.xs1p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a1) - v(bbqp)) ge 0) - 1)
  let sw1s1n = @m.xvm.xsl1.xs1n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b1) - v(bbqn)) ge 0) - 1)
  let sw1s2p = @m.xvm.xsl1.xs2p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a1) - v(bbin)) ge 0) - 1)
  let sw1s2n = @m.xvm.xsl1.xs2n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b1) - v(bbip)) ge 0) - 1)
  let sw1s3p = @m.xvm.xsl1.xs3p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a1) - v(bbqn)) ge 0) - 1)
  let sw1s3n = @m.xvm.xsl1.xs3n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b1) - v(bbqp)) ge 0) - 1)
  let sw2s0p = @m.xvm.xsl2.xs0p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a2) - v(bbip)) ge 0) - 1)
  let sw2s0n = @m.xvm.xsl2.xs0n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b2) - v(bbin)) ge 0) - 1)
  let sw2s1p = @m.xvm.xsl2.xs1p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a2) - v(bbqp)) ge 0) - 1)
  let sw2s1n = @m.xvm.xsl2.xs1n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b2) - v(bbqn)) ge 0) - 1)
  let sw2s2p = @m.xvm.xsl2.xs2p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a2) - v(bbin)) ge 0) - 1)
  let sw2s2n = @m.xvm.xsl2.xs2n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b2) - v(bbip)) ge 0) - 1)
  let sw2s3p = @m.xvm.xsl2.xs3p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a2) - v(bbqn)) ge 0) - 1)
  let sw2s3n = @m.xvm.xsl2.xs3n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b2) - v(bbqp)) ge 0) - 1)
  let sw3s0p = @m.xvm.xsl3.xs0p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a3) - v(bbip)) ge 0) - 1)
  let sw3s0n = @m.xvm.xsl3.xs0n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b3) - v(bbin)) ge 0) - 1)
  let sw3s1p = @m.xvm.xsl3.xs1p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a3) - v(bbqp)) ge 0) - 1)
  let sw3s1n = @m.xvm.xsl3.xs1n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b3) - v(bbqn)) ge 0) - 1)
  let sw3s2p = @m.xvm.xsl3.xs2p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a3) - v(bbin)) ge 0) - 1)
  let sw3s2n = @m.xvm.xsl3.xs2n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b3) - v(bbip)) ge 0) - 1)
  let sw3s3p = @m.xvm.xsl3.xs3p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a3) - v(bbqn)) ge 0) - 1)
  let sw3s3n = @m.xvm.xsl3.xs3n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b3) - v(bbqp)) ge 0) - 1)
  let sw4s0p = @m.xvm.xsl4.xs0p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a4) - v(bbip)) ge 0) - 1)
  let sw4s0n = @m.xvm.xsl4.xs0n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b4) - v(bbin)) ge 0) - 1)
  let sw4s1p = @m.xvm.xsl4.xs1p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a4) - v(bbqp)) ge 0) - 1)
  let sw4s1n = @m.xvm.xsl4.xs1n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b4) - v(bbqn)) ge 0) - 1)
  let sw4s2p = @m.xvm.xsl4.xs2p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a4) - v(bbin)) ge 0) - 1)
  let sw4s2n = @m.xvm.xsl4.xs2n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b4) - v(bbip)) ge 0) - 1)
  let sw4s3p = @m.xvm.xsl4.xs3p.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.a4) - v(bbqn)) ge 0) - 1)
  let sw4s3n = @m.xvm.xsl4.xs3n.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(xvm.b4) - v(bbqp)) ge 0) - 1)
  let i0 = sw0s0p + sw0s2n - sw0s0n - sw0s2p
  let q0 = sw0s1p + sw0s3n - sw0s1n - sw0s3p
  let i1 = sw1s0p + sw1s2n - sw1s0n - sw1s2p
  let q1 = sw1s1p + sw1s3n - sw1s1n - sw1s3p
  let i2 = sw2s0p + sw2s2n - sw2s0n - sw2s2p
  let q2 = sw2s1p + sw2s3n - sw2s1n - sw2s3p
  let i3 = sw3s0p + sw3s2n - sw3s0n - sw3s2p
  let q3 = sw3s1p + sw3s3n - sw3s1n - sw3s3p
  let i4 = sw4s0p + sw4s2n - sw4s0n - sw4s2p
  let q4 = sw4s1p + sw4s3n - sw4s1n - sw4s3p
  let itotal = (v(bbip) - v(bbin)) / 10
  let qtotal = (v(bbqp) - v(bbqn)) / 10
  let vx = v(xp) - v(xn)
  let vemf = v(xsp) - v(xsn)
  set name = vm_block{$phase}.dat
  wrdata $name i0 q0 i1 q1 i2 q2 i3 q3 i4 q4 itotal qtotal vx vemf
end

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
