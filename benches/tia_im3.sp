eritia tia two-tone im3 at 500 ohm per side, 3 and 5 MHz at two levels 6 dB apart
.include spice/tia.spice
.include benches/tia_fixture.inc
.option klu
.param first_case = 0
.param last_case = 1
.include benches/tia_im3.inc
.end
