.subckt mixer RFP RFN BBIP BBIN BBQP BBQN LO0 LO1 LO2 LO3 VSS

* phase 0, i+
* every switch is the same. the drain, with one diffusion fewer, faces the rf side.
xs0p RFP LO0 BBIP VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ ron 8.4 ohm at tt, 5 um fingers
xs0n RFN LO0 BBIN VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28

* phase 1, q+
xs1p RFP LO1 BBQP VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xs1n RFN LO1 BBQN VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28

* phase 2, i-
xs2p RFP LO2 BBIN VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xs2n RFN LO2 BBIP VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28

* phase 3, q-
xs3p RFP LO3 BBQN VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xs3n RFN LO3 BBQP VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28

.ends mixer
