.subckt tia VGP VGN GP GN FFP FFN OUTP OUTN CMO CMI VCM BIASN BIASP VDD VSS

xota GP GN FFP FFN OUTP OUTN CMO CMI VCM BIASN BIASP VDD VSS ota

* feedback
xrfp OUTP VGP VSS sky130_fd_pr__res_high_po w=2.85 l=20.7  $ 2.5 kOhm with heads
xrfn OUTN VGN VSS sky130_fd_pr__res_high_po w=2.85 l=20.7  $ 2.5 kOhm with heads
xcfp OUTP VGP sky130_fd_pr__cap_mim_m3_1 w=54.75 l=54.75  $ 11.75 MHz at tt, trimmed in simulation
xcfn OUTN VGN sky130_fd_pr__cap_mim_m3_1 w=54.75 l=54.75  $ 11.75 MHz at tt, trimmed in simulation

* virtual-ground shunt with the stability zero
xcsp VGP zp sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF, widens the flat rz region
xcsn VGN zn sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF, widens the flat rz region
xrzp zp VSS VSS sky130_fd_pr__res_high_po w=5.73 l=3  $ about 240 Ohm, zero near 33 MHz
xrzn zn VSS VSS sky130_fd_pr__res_high_po w=5.73 l=3  $ about 240 Ohm, zero near 33 MHz

* lo harmonic return
xchp VGP VSS sky130_fd_pr__cap_mim_m3_1 w=39 l=39  $ 3 pF
xchn VGN VSS sky130_fd_pr__cap_mim_m3_1 w=39 l=39  $ 3 pF

* wire load estimate
cw_vgp VGP VSS 40f
cw_vgn VGN VSS 40f
cw_outp OUTP VSS 30f
cw_outn OUTN VSS 30f
* mim bottom plates, about 0.05 ff/um2
cb_vgp VGP VSS 150f
cb_vgn VGN VSS 150f
cb_zp zp VSS 500f
cb_zn zn VSS 500f
.ends tia
