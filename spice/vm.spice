.subckt vm XP XN BBIP BBIN BBQP BBQN CK0 CK1 CK2 CK3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19
+ VMEN VDD VSS

* gated lo lines
xlo0 CK0 VMEN VL0 VDD VSS vm_lo
xlo1 CK1 VMEN VL1 VDD VSS vm_lo
xlo2 CK2 VMEN VL2 VDD VSS vm_lo
xlo3 CK3 VMEN VL3 VDD VSS vm_lo

* group 0, 1 slice
xsel0 VL0 VL1 VL2 VL3 SEL0 SEL1 SEL2 SEL3 VMEN g0_0 g0_1 g0_2 g0_3 VDD VSS vm_sel units=1
xsl0 a0 b0 BBIP BBIN BBQP BBQN g0_0 g0_1 g0_2 g0_3 VSS vm_slice units=1
xr0_0p XP a0 VSS sky130_fd_pr__res_high_po w=0.69 l=67 $ 32 kOhm, 31 in parallel make about 1 kOhm a side
xr0_0n XN b0 VSS sky130_fd_pr__res_high_po w=0.69 l=67

* group 1, 2 slices
xsel1 VL0 VL1 VL2 VL3 SEL4 SEL5 SEL6 SEL7 VMEN g1_0 g1_1 g1_2 g1_3 VDD VSS vm_sel units=2
xsl1 a1 b1 BBIP BBIN BBQP BBQN g1_0 g1_1 g1_2 g1_3 VSS vm_slice units=2
xr1_0p XP a1 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr1_0n XN b1 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr1_1p XP a1 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr1_1n XN b1 VSS sky130_fd_pr__res_high_po w=0.69 l=67

* group 2, 4 slices
xsel2 VL0 VL1 VL2 VL3 SEL8 SEL9 SEL10 SEL11 VMEN g2_0 g2_1 g2_2 g2_3 VDD VSS vm_sel units=4
xsl2 a2 b2 BBIP BBIN BBQP BBQN g2_0 g2_1 g2_2 g2_3 VSS vm_slice units=4
xr2_0p XP a2 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr2_0n XN b2 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr2_1p XP a2 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr2_1n XN b2 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr2_2p XP a2 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr2_2n XN b2 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr2_3p XP a2 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr2_3n XN b2 VSS sky130_fd_pr__res_high_po w=0.69 l=67

* group 3, 8 slices
xsel3 VL0 VL1 VL2 VL3 SEL12 SEL13 SEL14 SEL15 VMEN g3_0 g3_1 g3_2 g3_3 VDD VSS vm_sel units=8
xsl3 a3 b3 BBIP BBIN BBQP BBQN g3_0 g3_1 g3_2 g3_3 VSS vm_slice units=8
xr3_0p XP a3 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr3_0n XN b3 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr3_1p XP a3 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr3_1n XN b3 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr3_2p XP a3 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr3_2n XN b3 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr3_3p XP a3 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr3_3n XN b3 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr3_4p XP a3 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr3_4n XN b3 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr3_5p XP a3 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr3_5n XN b3 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr3_6p XP a3 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr3_6n XN b3 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr3_7p XP a3 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr3_7n XN b3 VSS sky130_fd_pr__res_high_po w=0.69 l=67

* group 4, 16 slices
xsel4 VL0 VL1 VL2 VL3 SEL16 SEL17 SEL18 SEL19 VMEN g4_0 g4_1 g4_2 g4_3 VDD VSS vm_sel units=16
xsl4 a4 b4 BBIP BBIN BBQP BBQN g4_0 g4_1 g4_2 g4_3 VSS vm_slice units=16
xr4_0p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_0n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_1p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_1n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_2p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_2n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_3p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_3n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_4p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_4n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_5p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_5n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_6p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_6n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_7p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_7n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_8p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_8n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_9p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_9n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_10p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_10n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_11p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_11n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_12p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_12n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_13p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_13n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_14p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_14n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_15p XP a4 VSS sky130_fd_pr__res_high_po w=0.69 l=67
xr4_15n XN b4 VSS sky130_fd_pr__res_high_po w=0.69 l=67

* wire load estimate, m3 at about 0.094 fF per um
cw_vl0 VL0 VSS 15f
cw_vl1 VL1 VSS 15f
cw_vl2 VL2 VSS 15f
cw_vl3 VL3 VSS 15f
cw_bbip BBIP VSS 10f
cw_bbin BBIN VSS 10f
cw_bbqp BBQP VSS 10f
cw_bbqn BBQN VSS 10f
cw_xp XP VSS 10f
cw_xn XN VSS 10f
cw_g0_0 g0_0 VSS 2.5f
cw_g0_1 g0_1 VSS 2.5f
cw_g0_2 g0_2 VSS 2.5f
cw_g0_3 g0_3 VSS 2.5f
cw_a0 a0 VSS 1.3f
cw_b0 b0 VSS 1.3f
cw_g1_0 g1_0 VSS 3f
cw_g1_1 g1_1 VSS 3f
cw_g1_2 g1_2 VSS 3f
cw_g1_3 g1_3 VSS 3f
cw_a1 a1 VSS 1.6f
cw_b1 b1 VSS 1.6f
cw_g2_0 g2_0 VSS 4f
cw_g2_1 g2_1 VSS 4f
cw_g2_2 g2_2 VSS 4f
cw_g2_3 g2_3 VSS 4f
cw_a2 a2 VSS 2.2f
cw_b2 b2 VSS 2.2f
cw_g3_0 g3_0 VSS 6f
cw_g3_1 g3_1 VSS 6f
cw_g3_2 g3_2 VSS 6f
cw_g3_3 g3_3 VSS 6f
cw_a3 a3 VSS 3.4f
cw_b3 b3 VSS 3.4f
cw_g4_0 g4_0 VSS 10f
cw_g4_1 g4_1 VSS 10f
cw_g4_2 g4_2 VSS 10f
cw_g4_3 g4_3 VSS 10f
cw_a4 a4 VSS 5.8f
cw_b4 b4 VSS 5.8f
.ends vm
