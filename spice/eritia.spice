.subckt eritia_fe RFP RFN CK0 CK1 CK2 CK3 BBIP BBIN BBQP BBQN VDD VSS

* lo drivers, one per phase
xlo0 CK0 LO0 VDD VSS lo_driver
xlo1 CK1 LO1 VDD VSS lo_driver
xlo2 CK2 LO2 VDD VSS lo_driver
xlo3 CK3 LO3 VDD VSS lo_driver

* 4-path mixer
xmix RFP RFN BBIP BBIN BBQP BBQN LO0 LO1 LO2 LO3 VSS mixer

* floorplan wire loads, m3 lines at about 0.094 fF per um of length (1 um wide),
* the lo lines 2 um wide at 0.107 fF per um; lengths in the readme
cw_lo0 LO0 VSS 1.6f
cw_lo1 LO1 VSS 1.6f
cw_lo2 LO2 VSS 1.6f
cw_lo3 LO3 VSS 1.6f
cw_rfp RFP VSS 9.4f
cw_rfn RFN VSS 9.4f
cw_bbip BBIP VSS 14f
cw_bbin BBIN VSS 14f
cw_bbqp BBQP VSS 14f
cw_bbqn BBQN VSS 14f
.ends eritia_fe

.subckt eritia_rx RFP RFN CK0 CK1 CK2 CK3 IREF BBIP BBIN BBQP BBQN OUTIP OUTIN OUTQP OUTQN VOCM VDD VSS

* lo drivers and mixer
xfe RFP RFN CK0 CK1 CK2 CK3 BBIP BBIN BBQP BBQN VDD VSS eritia_fe

* bias and vocm
xbias IREF VOCM BIASN_I BIASP_I BIASN_Q BIASP_Q VDD VSS bias

* tias, gates, gff outputs and cmfb joined
xtiai BBIP BBIN BBIP BBIN BBIP BBIN OUTIP OUTIN CMFBI CMFBI VOCM BIASN_I BIASP_I VDD VSS tia
xtiaq BBQP BBQN BBQP BBQN BBQP BBQN OUTQP OUTQN CMFBQ CMFBQ VOCM BIASN_Q BIASP_Q VDD VSS tia

* floorplan wire loads, as above
cw_vocm VOCM VSS 28f
cw_bni BIASN_I VSS 14f
cw_bpi BIASP_I VSS 14f
cw_bnq BIASN_Q VSS 14f
cw_bpq BIASP_Q VSS 14f
.ends eritia_rx

.subckt eritia RFP RFN XP XN CK0 CK1 CK2 CK3 IREF
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 VMEN
+ OUTIP OUTIN OUTQP OUTQN VOCM VDD VSS

* receive path
xrx RFP RFN CK0 CK1 CK2 CK3 IREF BBIP BBIN BBQP BBQN OUTIP OUTIN OUTQP OUTQN VOCM VDD VSS eritia_rx

* vector modulator, its outputs on the baseband nodes
xvm XP XN BBIP BBIN BBQP BBQN CK0 CK1 CK2 CK3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 VMEN VDD VSS eritia_vm
.ends eritia

.subckt eritia_vm XP XN BBIP BBIN BBQP BBQN CK0 CK1 CK2 CK3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 VMEN VDD VSS
xvm XP XN BBIP BBIN BBQP BBQN CK0 CK1 CK2 CK3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 VMEN VDD VSS vm

* the vm's own lines, at the same 0.094 fF per um
cw_vm_bbip BBIP VSS 9.4f
cw_vm_bbin BBIN VSS 9.4f
cw_vm_bbqp BBQP VSS 9.4f
cw_vm_bbqn BBQN VSS 9.4f
cw_vm_ck0 CK0 VSS 9.4f
cw_vm_ck1 CK1 VSS 9.4f
cw_vm_ck2 CK2 VSS 9.4f
cw_vm_ck3 CK3 VSS 9.4f
.ends eritia_vm
