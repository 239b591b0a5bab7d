.subckt lo_driver CK LO VDD VSS

* input stage
* its p/n ratio puts the trip point below half supply at ss_cold, which widens
* the pulse at the corner where the switch turn-on level is highest.
xn1 stage1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ light clock load, low mismatch
xp1 stage1 CK VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ trip point, see above

* second stage
xn2 stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ lo fall path
xp2 stage2 stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=18.5 l=0.15 nf=4 ad=2.682 as=4.024 pd=19.66 ps=29.49 $ p/n below balance trims width

* third stage
* xn3 is wide for its load because its fall turns xp4 on, and the lo rise is
* the edge that binds at ss_cold.
xn3 stage3 stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=6 ad=4.64 as=6.187 pd=33.74 ps=44.99 $ lo rise path
xp3 stage3 stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=8 ad=6.09 as=7.612 pd=44.32 ps=55.4 $ lo fall path

* output stage
xn4 LO stage3 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=10 ad=6.96 as=8.352 pd=50.9 ps=61.08 $ sets fall edge and duty
xp4 LO stage3 VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ 30 ps rise at ss_cold
.ends lo_driver
