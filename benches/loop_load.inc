* eritia's load on tia i's virtual grounds: the lo drivers, the mixer and the vm
* as the top level joins them, with the lo stopped and the vm off
.include spice/mixer.spice
.include spice/lo_driver.spice
.include spice/vm_slice.spice
.include spice/vm_sel.spice
.include spice/vm_lo.spice
.include spice/vm.spice
.include spice/eritia.spice
.include benches/rest.inc

xfe rfp rfn ck0 ck1 ck2 ck3 vgp vgn vqp vqn vdd 0 eritia_fe
xvm xp xn vgp vgn vqp vqn ck0 ck1 ck2 ck3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 vmen vdd 0 eritia_vm

* tia q's virtual grounds, about its shunt rz to vcmi near the crossover;
* they reach tia i's only through two open switches
rqp vqp vcmi 167
rqn vqn vcmi 167
