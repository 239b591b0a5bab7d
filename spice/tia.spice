.subckt tia VGP VGN GP GN FFP FFN OUTP OUTN CMO CMI VCM BIASN BIASP VDD VSS

xota GP GN FFP FFN OUTP OUTN CMO CMI VCM BIASN BIASP VDD VSS ota

* feedback
xrfp OUTP VGP VSS sky130_fd_pr__res_high_po w=2.85 l=20.7  $ 2.5 kOhm with heads
xrfn OUTN VGN VSS sky130_fd_pr__res_high_po w=2.85 l=20.7  $ 2.5 kOhm with heads
xcfp OUTP VGP sky130_fd_pr__cap_mim_m3_1 w=54.75 l=54.75  $ 11.75 MHz at tt, trimmed in simulation
xcfn OUTN VGN sky130_fd_pr__cap_mim_m3_1 w=54.75 l=54.75  $ 11.75 MHz at tt, trimmed in simulation

* virtual-ground shunt with the stability zero
* rz is placed on the virtual-ground side so that the bottom plate of cs sits at vss and does not shunt rz
xrzp VGP zp VSS sky130_fd_pr__res_high_po w=6.4 l=3  $ about 215 Ohm, zero near 22 MHz
xrzn VGN zn VSS sky130_fd_pr__res_high_po w=6.4 l=3  $ about 215 Ohm, zero near 22 MHz
xcsp zp VSS sky130_fd_pr__cap_mim_m3_1 w=130 l=130  $ 34 pF, widens the flat rz region for the hot corners
xcsn zn VSS sky130_fd_pr__cap_mim_m3_1 w=130 l=130  $ 34 pF, widens the flat rz region for the hot corners

* lo harmonic return
xchp VGP VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 1.9 pF, a larger one costs margin at ff_hot
xchn VGN VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 1.9 pF, a larger one costs margin at ff_hot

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
