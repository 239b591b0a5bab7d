.subckt lo_driver CK LO VDD VSS

* input stage
* its p/n ratio puts the trip point below half supply at ss_cold, which widens
* the pulse at the corner where the switch turn-on level is highest.
xn1 stage1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ light clock load, low mismatch
xp1 stage1 CK VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ trip point, see above

* second stage
xn2 stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ fanout about 4 from stage 1
xp2 stage2 stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ p/n below balance trims width

* third stage
xn3 stage3 stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ fanout about 4 into output
xp3 stage3 stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ balanced with xn3

* output stage
xn4 LO stage3 VSS VSS sky130_fd_pr__nfet_01v8 w=66 l=0.15 nf=12 ad=9.57 as=11.16 pd=69.48 ps=81.06 $ sets fall edge and duty
xp4 LO stage3 VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 $ 30 ps rise at ss_cold

* wire load estimate
cw_stage1 stage1 VSS 5f
cw_stage2 stage2 VSS 8f
cw_stage3 stage3 VSS 11f
cw_lo LO VSS 10f
.ends lo_driver
