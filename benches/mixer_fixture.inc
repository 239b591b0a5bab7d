* leaf cells that the mixer's configuration leaves out: lo drivers, bias and the vm as schematics, the ota as drawn
.include spice/lo_driver.spice
.include spice/bias.spice
.include build/extracted/ota.merged.spice
.include spice/vm_slice.spice
.include spice/vm_sel.spice
.include spice/vm_lo.spice
