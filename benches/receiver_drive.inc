* supply and reference current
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
vrfp rfsp 0 sin(0 {emf/2} 905meg 0 0 {angle})
vrfn rfsn 0 sin(0 {-emf/2} 905meg 0 0 {angle})
rrfp rfsp rfa 50
rrfn rfsn rfb 50
crfp rfa rfp 100p
crfn rfb rfn 100p

* adc load
cl1 outip 0 2p
cl2 outin 0 2p
cl3 outqp 0 2p
cl4 outqn 0 2p
rl1 outip outin 10k
rl2 outqp outqn 10k
