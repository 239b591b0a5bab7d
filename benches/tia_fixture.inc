* supply, reference current and bias for one tia
.include spice/bias.spice
vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg
xbias iref vocm bn bp bnq bpq vdd 0 bias

* tia input common mode, rls / (rf + rls) of vocm
evcmi vcmi 0 vocm 0 {5/9}

* q outputs of the bias cell into diodes, as the q tia would load them
xdn bnq bnq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp bpq bpq vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* adc load
cl1 outp 0 2p
cl2 outn 0 2p
rl outp outn 10k
