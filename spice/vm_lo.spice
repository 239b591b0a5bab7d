.subckt vm_lo CK VMEN VL VDD VSS

* gate on vmen
xna1 nand CK mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two in series, fanout 4
xna2 mid VMEN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ static input
xpa1 nand CK VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ fanout 4
xpa2 nand VMEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input

* line driver, about 0.3 pF of gates and pass diffusion
xn2 VL nand VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 60 ps fall into the load
xp2 VL nand VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.77 pd=22.9 ps=28.9 $ 60 ps rise into the load
.ends vm_lo
