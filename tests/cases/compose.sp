compose case, a title line
.include spice/tia.spice
.param rs = 120
.param a3 = 0.1 a5 = 0.1
r1 a 0 {rs}
.end
