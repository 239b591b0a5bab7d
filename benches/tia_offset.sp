eritia tia untrimmed output offset, inputs joined by 240 ohm
.include spice/tia.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg
xbias iref vcm bn bp bnq bpq vdd 0 bias
xdn bnq bnq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp bpq bpq vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dc path that the running mixer presents
rin vgp vgn 240

xdut vgp vgn vgp vgn outp outn cm cm vcm bn bp vdd 0 tia

cl1 outp 0 2p
cl2 outn 0 2p
rl outp outn 10k

.control
set num_threads=1
op
let vos = abs(v(outp) - v(outn)) * 1000
let vocm = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
echo "offset_mv = $&vos"
echo "out_cm_error_mv = $&vocm"
.endc
.end
