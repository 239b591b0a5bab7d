* receiver cells that a configuration may leave out, the ota as drawn
.include spice/mixer.spice
.include spice/lo_driver.spice
.include build/extracted/ota.merged.spice
.include spice/vm_slice.spice
.include spice/vm_sel.spice
.include spice/vm_lo.spice
