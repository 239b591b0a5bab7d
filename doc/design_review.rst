Design review
=============

The plan was reviewed twice before circuit work, by reading the specification and the plan and working cases by hand against the kit's model files. The first review ran single-device threshold and Ron checks. The second ran no simulation. Each finding below held for the plan and was fixed in it, and each names the test or run that now covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - pfet_01v8 has |Vth| of 0.97 V at tt and 1.11 V at ss_cold, so a PMOS pair at a 0.55 V input needs 1.91 V at ss_cold, and an inverter-type class-AB stage needs 1.75 V. Both exceed 1.7 V.
     - serious
     - pfet_01v8_lvt for the first-stage, Gff and CMFB pairs; the output stage's gates are driven separately.
     - startup row at ss_cold; tia_ac prints the worst VDS - VDSAT of the ota at every corner (vds_margin_v)
   * - 2
     - Rf Cf moves by x1.30 with high passives at 85 C and by x0.74 with low passives at -40 C. Both fit 9 to 16 MHz only for a typical bandwidth of 11.72 to 11.90 MHz.
     - serious
     - The locked corners stay, with the slow corner cold for headroom. The typical bandwidth is centred at 11.7 MHz, and the other pairings are left to a recorded sweep.
     - bandwidth row; the sweep is not built yet (pending)
   * - 3
     - Each baseband side sees about 120 Ohm in the receiver, not 500 Ohm. Loop gain drops 11 dB and the noise gain rises from 6 to 22, so an SNDR taken from 500 Ohm benches reads about 60 dB where the receiver reaches 52 to 56 dB.
     - serious
     - The rows stay at 500 Ohm. Every TIA bench also prints its 120 Ohm figures, and both phase margins take the worse drive.
     - dm_phase_margin and cm_phase_margin rows; 120 Ohm design figures of tia_noise, tia_im3 and tia_ac
   * - 4
     - Gff coupled at DC into the virtual ground puts the thermal noise of Rc through gmff Rf (about 280 uV at the output), and a 3 mV pair offset becomes 26 mV.
     - serious
     - Gff's outputs reach the virtual ground through series capacitors, and its pair is capacitively degenerated.
     - noise row; output_offset row
   * - 5
     - One high-pass order cannot separate 10 MHz from a 200 MHz crossover. Gff then looks like 46 pF more of Cs at 10 MHz, and the noise gain rises from 6 to 10 or more.
     - serious
     - Three high-pass orders, and Gff's admittance at 10 MHz below 0.3 mS.
     - tia_loop prints gff_y10_ms; noise row
   * - 6
     - LO-harmonic currents return through Rz and Cs, adding about 19 Ohm to the source loop, and the switch conducts only above VCM + Vth. The gain falls to 23.0 dB at tt and 21.5 dB at ss_cold, and a model built on Ron and a half-swing duty reads 1.75 dB high.
     - serious
     - Ch per baseband node with no series resistance, VCM of 0.50 V, switches of about 150 um, conduction measured at VCM + Vth, and the model's mixer factor taken from a mixer bench loaded by the TIA's input network.
     - conversion_gain row; model_agreement row (pending with the model)
   * - 7
     - A duty measured at half swing hides 1.3 to 2.6 % of lost conduction at ss_cold and allows 17 ps of I/Q overlap at ff_hot.
     - serious
     - Conduction of 24 % or more at ss_cold and no overlap at ff_hot, both at the turn-on level.
     - receiver prints duty_min_pct and overlap_ps; downconversion rows
   * - 8
     - Q pulses 1.5 % of the period shorter than I give 29.3 dB of image rejection, under the 30 dB row.
     - serious
     - I and Q widths within 5 ps and skew within 3.5 ps.
     - downconversion rows; receiver prints width_diff_ps and skew_ps; the LO mismatch sweep is not built yet (pending)
   * - 9
     - Taking the lower margin of the loops that cross 0 dB passes a CMFB loop that lost its gain, and reads a positive common-mode loop that crosses 0 dB as a large margin.
     - serious
     - The CMFB loop must have 30 dB of low-frequency gain; a regenerative crossing gives no figure; the positive loop is held 10 dB under 0 dB.
     - cm_phase_margin row; tests/test_loop.py with synthetic loops that must fail
   * - 10
     - Reading only the 5 MHz bin passes an output that oscillates at hundreds of MHz.
     - serious
     - No gain is printed when any other component below 500 MHz lies within 30 dB of the tone.
     - conversion_gain row; tests/test_receiver.py with an oscillating output
   * - 11
     - A 1 MHz flicker corner integrates to 53 uV instead of 38 uV, which takes the total to 116 uV.
     - minor
     - Flicker corner of 0.5 MHz or lower.
     - noise row
   * - 12
     - The thesis formula (2/3)(IIP3 - N) reads 0.8 to 2.8 dB above the measured highest S/(N+D).
     - minor
     - The locked figure is the highest S/(N+D) measured on a two-tone record, with the formula printed beside it.
     - sndr_opt row (pending with the model)
   * - 13
     - With CK1 a quarter period after CK0, a tone above the LO lies at -5 MHz in I + jQ. Code with the opposite sign reports about -40 dB for a correct circuit.
     - minor
     - The sign is stated, and a test runs both orders.
     - downconversion rows; tests/test_receiver.py
   * - 14
     - With the LO running, OTA offset reaches the output with a gain of about 22, not 6.
     - minor
     - tia_offset joins the inputs by 240 Ohm.
     - output_offset row
   * - 15
     - A settle time taken at the first entry into the band passes an output that slews through VCM to a rail.
     - minor
     - Settling means staying in the band to the end of a run of at least 5 us.
     - startup row; tests/test_settle.py
   * - 16
     - The gain budget took 0.7 dB of roll-off at every corner, but it is 1.1 dB at ss_cold.
     - minor
     - Gain budgeted corner by corner.
     - conversion_gain row
   * - 17
     - The SNDR row is judged from 500 Ohm figures, but the running receiver drives each TIA from about 120 Ohm. Scaling the budget to that drive gives about 52 dB against the required 58 dB.
     - serious
     - The model takes the TIA's IM3 and noise at 120 Ohm per side for sndr_opt_db, and prints the 500 Ohm value beside it. OTA noise and loop gain are budgeted for 58 dB at 120 Ohm. The separate IM3 and noise rows stay at 500 Ohm.
     - sndr_opt row (pending with the model); 120 Ohm figures of tia_noise and tia_im3. Still open: the thesis formula gives about 54 dB at 120 Ohm at tt, listed in signoff/pending
   * - 18
     - Double injection at a single OTA input net that joins the pair's gates and Gff's outputs counts Gff as a load. The bench then reads a/(p + f) in place of (a + f)/p and can miss a loop about 1 dB from oscillation, and the positive common-mode loop hides the same way.
     - serious
     - ota has separate pins for the input-pair gates (INP, INN) and for Gff's outputs (FFP, FFN), joined in every user but tia_loop, which injects in series with the gates only.
     - tia_loop; dm_phase_margin and cm_phase_margin rows. A scratch run at tt with Gff's outputs joined to the gates read 70.1 degrees at the worse drive against 69.7 degrees with the split pins, so the error is small in this design but no longer possible
   * - 19
     - The common mode of the baseband nodes reaches RFP and RFN equally, so it sees an open input rather than 120 or 500 Ohm. A loop that reads 55 degrees at 500 Ohm can have about 40 degrees in the receiver.
     - serious
     - cm_pm_deg takes the smallest margin over 500 Ohm, 120 Ohm and the open input, and the 10 dB target on the positive loop's peak applies at all three.
     - cm_phase_margin row; tests/test_loop.py
