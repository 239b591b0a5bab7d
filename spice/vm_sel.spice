.subckt vm_sel VL0 VL1 VL2 VL3 S0 S1 S2 S3 VMEN G0 G1 G2 G3 VDD VSS units=1
* gate net m takes vl((m - p) mod 4) for the selected phase p. the pass devices
* scale with the group's gates and line, so every group's gate nets see the same rc;
* a slower gate net conducts for less of the pulse, which group 0 shows first.

* select complements
xis0n s0b S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
xis0p s0b S0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static, minimum
xis1n s1b S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xis1p s1b S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xis2n s2b S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xis2p s2b S2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xis3n s3b S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xis3p s3b S3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* hold low while the vm is off
* vm_ctrl gives every group one phase whenever vmen is high, so no gate net floats.
xienn enb VMEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xienp enb VMEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh0 G0 enb VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.15 nf={units} ad={0.122*units} as={0.122*units} pd={1.42*units} ps={1.42*units} $ 4 um of switch gate a slice
xh1 G1 enb VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.15 nf={units} ad={0.122*units} as={0.122*units} pd={1.42*units} ps={1.42*units}
xh2 G2 enb VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.15 nf={units} ad={0.122*units} as={0.122*units} pd={1.42*units} ps={1.42*units}
xh3 G3 enb VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.15 nf={units} ad={0.122*units} as={0.122*units} pd={1.42*units} ps={1.42*units}

* pass devices
* lvt pmos alone pass the pulse. a gate net then falls to the pmos threshold, 0.4 to 0.6 V,
* which leaves its switches off with the source at vcmi and saves an nmos on every input.
xt00 VL0 s0b G0 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7} $ 1 um a slice and 0.35 um for the 2 fF of line that does not scale, set at ss_cold
xt01 VL3 s1b G0 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7}
xt02 VL2 s2b G0 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7}
xt03 VL1 s3b G0 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7}
xt10 VL1 s0b G1 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7}
xt11 VL0 s1b G1 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7}
xt12 VL3 s2b G1 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7}
xt13 VL2 s3b G1 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7}
xt20 VL2 s0b G2 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7}
xt21 VL1 s1b G2 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7}
xt22 VL0 s2b G2 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7}
xt23 VL3 s3b G2 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7}
xt30 VL3 s0b G3 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7}
xt31 VL2 s1b G3 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7}
xt32 VL1 s2b G3 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7}
xt33 VL0 s3b G3 VDD sky130_fd_pr__pfet_01v8_lvt w={units + 0.35} l=0.35 nf={units} ad={0.29*units + 0.1} as={0.29*units + 0.1} pd={2.58*units + 0.7} ps={2.58*units + 0.7}
.ends vm_sel
