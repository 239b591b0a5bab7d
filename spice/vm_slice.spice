.subckt vm_slice AP AN BBIP BBIN BBQP BBQN G0 G1 G2 G3 VSS units=1
* the switches of a group's slices, one device of the group's width per position,
* so that a transient holds 40 switches instead of 248. each finger is one slice's switch.
* gate net m joins AP to path m and AN to path m + 2, as the mixer's phase m does.

* gate net 0, i+
xs0p AP G0 BBIP VSS sky130_fd_pr__nfet_01v8 w={2*units} l=0.15 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units} $ 2 um a slice, ron 2.6 % of rv at ss_cold
xs0n AN G0 BBIN VSS sky130_fd_pr__nfet_01v8 w={2*units} l=0.15 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}

* gate net 1, q+
xs1p AP G1 BBQP VSS sky130_fd_pr__nfet_01v8 w={2*units} l=0.15 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}
xs1n AN G1 BBQN VSS sky130_fd_pr__nfet_01v8 w={2*units} l=0.15 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}

* gate net 2, i-
xs2p AP G2 BBIN VSS sky130_fd_pr__nfet_01v8 w={2*units} l=0.15 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}
xs2n AN G2 BBIP VSS sky130_fd_pr__nfet_01v8 w={2*units} l=0.15 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}

* gate net 3, q-
xs3p AP G3 BBQN VSS sky130_fd_pr__nfet_01v8 w={2*units} l=0.15 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}
xs3n AN G3 BBQP VSS sky130_fd_pr__nfet_01v8 w={2*units} l=0.15 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}
.ends vm_slice
