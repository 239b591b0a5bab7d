eritia tia untrimmed output offset, inputs joined by 240 ohm
.include spice/tia.spice
.include benches/tia_fixture.inc

* dc path that the running mixer presents
rin vgp vgn 240

xdut vgp vgn vgp vgn vgp vgn outp outn cm cm vocm bn bp vdd 0 tia

.control
set num_threads=1
op
let vos = (v(outp) - v(outn)) * 1000
let vocm = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1000
echo "offset_mv = $&vos"
echo "out_cm_error_mv = $&vocm"

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
