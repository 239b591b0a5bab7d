.subckt tia VGP VGN GP GN FFP FFN OUTP OUTN CMO CMI VOCM BIASN BIASP VDD VSS

xota GP GN FFP FFN OUTP OUTN CMO CMI VOCM BIASN BIASP VDD VSS ota

* feedback, four units of 625 Ohm with heads
xrfp1 OUTP fp1 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23  $ unit shared with rls, so vcmi is a ratio
xrfp2 fp1 fp2 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xrfp3 fp2 fp3 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xrfp4 fp3 VGP VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xrfn1 OUTN fn1 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xrfn2 fn1 fn2 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xrfn3 fn2 fn3 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xrfn4 fn3 VGN VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xcfp OUTP VGP sky130_fd_pr__cap_mim_m3_1 w=52.4 l=52.4  $ 11.8 MHz at tt, trimmed in simulation
xcfn OUTN VGN sky130_fd_pr__cap_mim_m3_1 w=52.4 l=52.4  $ 11.8 MHz at tt, trimmed in simulation

* level shift, five units to vss, so vcmi = 5/9 vocm
xrlp1 VGP lp1 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23  $ 3.125 kOhm, 160 uA at tt
xrlp2 lp1 lp2 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xrlp3 lp2 lp3 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xrlp4 lp3 lp4 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xrlp5 lp4 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xrln1 VGN ln1 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xrln2 ln1 ln2 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xrln3 ln2 ln3 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xrln4 ln3 ln4 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xrln5 ln4 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.23

* virtual-ground shunt with the stability zero
* rz is placed on the virtual-ground side so that the bottom plate of cs sits at vss and does not shunt rz
xrzp VGP zp VSS sky130_fd_pr__res_high_po w=6.4 l=2  $ about 167 Ohm, zero near 28 MHz, low against the pair's gate capacitance
xrzn VGN zn VSS sky130_fd_pr__res_high_po w=6.4 l=2  $ about 167 Ohm, zero near 28 MHz, low against the pair's gate capacitance
xcsp zp VSS sky130_fd_pr__cap_mim_m3_1 w=130 l=130  $ 34 pF, widens the flat rz region for the hot corners
xcsn zn VSS sky130_fd_pr__cap_mim_m3_1 w=130 l=130  $ 34 pF, widens the flat rz region for the hot corners

* lo harmonic return
xchp VGP VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.15 pF, the mixer and vm add about 0.4 pF; more costs the open input's margin at ff_hot
xchn VGN VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.15 pF, the mixer and vm add about 0.4 pF; more costs the open input's margin at ff_hot

* wire load estimate
cw_vgp VGP VSS 40f
cw_vgn VGN VSS 40f
cw_outp OUTP VSS 30f
cw_outn OUTN VSS 30f
cw_zp zp VSS 20f
cw_zn zn VSS 20f
* mim bottom plates, about 0.05 ff/um2
cb_vgp VGP VSS 150f
cb_vgn VGN VSS 150f
.ends tia
