* leaf cells that the mixer's configuration leaves out: lo drivers and bias as schematics, the ota as drawn
.include spice/lo_driver.spice
.include spice/bias.spice
.include build/extracted/ota.merged.spice
