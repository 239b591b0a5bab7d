ideal four-path mixer late in a run, where the default wrdata digits repeat times
.param tlo=1.11111111e-9
.param tq={tlo/4}
vp rfps 0 sin(0 0.05 905e6)
vn rfns 0 sin(0 -0.05 905e6)
rp rfps rfa 50
rn rfns rfb 50
cp rfa rfp 100p
cn rfb rfn 100p
rbp rfp vcm 100k
rbn rfn vcm 100k
vcm vcm 0 0.5
vg0 g0 0 pulse(0 1.8 0 50p 50p 227.78p {tlo})
vg1 g1 0 pulse(0 1.8 {tq} 50p 50p 227.78p {tlo})
vg2 g2 0 pulse(0 1.8 {2*tq} 50p 50p 227.78p {tlo})
vg3 g3 0 pulse(0 1.8 {3*tq} 50p 50p 227.78p {tlo})
.model sw sw vt=1.0 vh=0 ron=10 roff=1e9
* phase k joins rfp to path k and rfn to path k+2 (0 bbip, 1 bbqp, 2 bbin, 3 bbqn)
s0p bbip rfp g0 0 sw
s0n bbin rfn g0 0 sw
s1p bbqp rfp g1 0 sw
s1n bbqn rfn g1 0 sw
s2p bbin rfp g2 0 sw
s2n bbip rfn g2 0 sw
s3p bbqn rfp g3 0 sw
s3n bbqp rfn g3 0 sw
.subckt base x vcm
r1 x vcm 2k
c1 x 0 10p
.ends
xa bbip vcm base
xb bbin vcm base
xc bbqp vcm base
xd bbqn vcm base
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 0.35002u 0.35u 5p
let vi = v(bbip)-v(bbin)
let vq = v(bbqp)-v(bbqn)
let vemf = v(rfps)-v(rfns)
wrdata repeated_time.dat vi vq vemf
.endc
.end
