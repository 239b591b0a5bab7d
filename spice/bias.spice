.subckt bias IREF VOCM BIASN_I BIASP_I BIASN_Q BIASP_Q VDD VSS

* reference diode
xnref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA unit, long for low lambda

* nmos sinks, 20 uA from biasp
xnpi1 BIASP_I IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units per output
xnpi2 BIASP_I IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpq1 BIASP_Q IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpq2 BIASP_Q IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos reference leg
xnpref pmos_gate IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
xppref pmos_gate pmos_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA unit, saturated at 1.7 V

* pmos sources, 20 uA into biasn
xpni1 BIASN_I pmos_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two units per output
xpni2 BIASN_I pmos_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpnq1 BIASN_Q pmos_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpnq2 BIASN_Q pmos_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vocm divider
* VOCM is half of VDD from equal segments, so heads and corners cancel in the ratio
xrt1 VDD top1 VSS sky130_fd_pr__res_high_po w=0.69 l=24 $ about 11 kOhm, 9 uA at tt
xrt2 top1 top2 VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrt3 top2 top3 VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrt4 top3 top4 VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrt5 top4 top5 VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrt6 top5 top6 VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrt7 top6 top7 VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrt8 top7 top8 VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrt9 top8 VOCM VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrb1 VOCM bottom1 VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrb2 bottom1 bottom2 VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrb3 bottom2 bottom3 VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrb4 bottom3 bottom4 VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrb5 bottom4 bottom5 VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrb6 bottom5 bottom6 VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrb7 bottom6 bottom7 VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrb8 bottom7 bottom8 VSS sky130_fd_pr__res_high_po w=0.69 l=24
xrb9 bottom8 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=24

.ends bias
