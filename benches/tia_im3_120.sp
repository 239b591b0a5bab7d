eritia tia two-tone im3 at 120 ohm per side, 3 and 5 MHz at two levels 6 dB apart, with and without the offset
.include spice/tia.spice
.include benches/tia_fixture.inc
.option klu
.param first_case = 2
.param last_case = 7
.include benches/tia_im3.inc
.end
