Design review
=============

The plan was reviewed twice before circuit work, by reading the specification and the plan and working cases by hand against the kit's model files. The first review ran single-device threshold and Ron checks. The second ran no simulation. Each finding below held for the plan and was fixed in it, and each names the test or run that now covers it. No limit was eased.

Rows 39 to 45 come from a review of the landed design, which measured it at the running drive and over the crossings. Rows 46 to 50 come from a third review of the plan, for the output common mode at VDD/2, the drawn RF blocks and the cancel mode, which ran two single-device operating points. Rows 46 and 47 belong to the cancel mode. Row 51 was found while the outputs were moved. Rows 52 to 60 come from a fourth review of the plan, for CI time, the drawn vm and the cancel mode in the model, which ran three short timings and read the sign-off command's scheduling, rows 61 and 62 from runs made on the landed cancel mode, and row 63 from a run with the LO stopped. Rows that name a pending item are open until the work that builds it.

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
     - bandwidth row; make crossed (doc/sweeps/crossed.txt), whose misses stand in signoff/pending (crossed_bandwidth)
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
     - conversion_gain row, with the mixer, LO drivers, bias and ota drawn and extracted, and the mixer's own conversion_gain row in signoff/mixer.toml; model_agreement row (benches/model/mixer.sp loads the mixer with the TIA's input impedance)
   * - 7
     - A duty measured at half swing hides 1.3 to 2.6 % of lost conduction at ss_cold and allows 17 ps of I/Q overlap at ff_hot.
     - serious
     - Conduction of 24 % or more at ss_cold and no overlap at ff_hot, both at the turn-on level.
     - receiver prints duty_min_pct and overlap_ps; downconversion rows
   * - 8
     - Q pulses 1.5 % of the period shorter than I give 29.3 dB of image rejection, under the 30 dB row.
     - serious
     - I and Q widths within 5 ps and skew within 3.5 ps.
     - downconversion rows; receiver prints width_diff_ps and skew_ps; lo_match bench and its lo_mismatch row (30 samples), on the drawn and extracted LO drivers, and the drivers' own downconversion row in signoff/lo_driver.toml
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
     - sndr_opt row; the model bench prints thesis_db beside it (4.1 to 4.9 dB above the measured optimum)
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
     - sndr_opt row at 120 Ohm per side (59.9 to 61.8 dB) with sndr_opt_500_db beside it; 120 Ohm figures of tia_noise and tia_im3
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

Review of the first circuit
---------------------------

The first circuit was measured against the plan once it converted at every corner, and the plan's budgets were then revised for the drive that the running mixer presents (about 120 Ohm per side). The revised plan was read again by working cases by hand, with no simulation. Findings 20 to 28 come from the measurements, findings 29 to 35 from the second reading of the revised budgets. Each fix below is built, and the run or test named covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 20
     - tia_im3 measured the decay of its own 10 nF source coupling. Its window began 1.7 time constants after the tones started at 120 Ohm, and the 1 MHz product stayed at -51.8 dBc when the tones fell 10 dB.
     - serious
     - The source follows VCM with no coupling capacitor, the window is 4 to 5 us, and each level is run again 6 dB lower. A product that moves less than 9 dB for 6 dB of tone gives no figure.
     - tia_im3 (im3_slope_db and its partners); tests/test_im3.py with a decaying exponential and a ramp, which fail; a 9 to 10 us window read within 0.25 dB (design notes)
   * - 21
     - At 120 Ohm per side the output noise was 310 uV at tt, 55 % of its power from the first-stage loads, whose gm exceeded the input pair's.
     - serious
     - Degenerated first-stage loads (gm down by 3), a wider input pair at 1.5 mA, a degenerated second-stage mirror.
     - tia_noise (vn_120_uv at every corner); the crossed-corner sweep
   * - 22
     - The settled IM3 put the cubic optimum near 0.42 V per tone, which swings an output to about 0.09 V, below where the output NMOS saturates.
     - serious
     - The 300 mV case is measured with the 3 sigma offset applied, the output NMOS gets its full gate swing through a 6 pF coupling capacitor, and the swing limit is stated per corner.
     - tia_im3 (im3_120_300_dbc); doc/running_drive.md
   * - 23
     - At crossed corners the bandwidth fell to 8.85 to 8.92 MHz with high passives at 85 C and rose to 16.05 MHz with low passives at -40 C, and the DM margin fell to 52.3 and 53.3 deg.
     - serious
     - Typical bandwidth 11.75 MHz. Crossings of supply and temperature on a locked corner are rows of the project's own. The rest are recorded by make crossed, and each miss is listed in signoff/pending.
     - make crossed (doc/sweeps/crossed.txt); project rows in signoff/eritia.toml
   * - 24
     - tia_offset printed the magnitude of the offset, so its 3 sigma statistic described a folded distribution.
     - minor
     - The signed offset is printed.
     - output_offset row
   * - 25
     - Gff's admittance and the headroom figure read device and net names inside the ota, which an extraction renumbers.
     - minor
     - The tia brings Gff's outputs out and tia_loop reads their current at the ports. The headroom figure takes every ota device that carries current, so dummies are left out.
     - tia_loop (gff_y10_ms); tests/test_headroom.py with an idle dummy
   * - 26
     - The receiver printed a gain (259 dB was seen) when its source had no tone at 905 MHz.
     - minor
     - The RF bin must hold half of the source's power, or no gain and no image rejection is printed.
     - tests/test_receiver.py with sources at 900 MHz, 910 MHz and DC
   * - 27
     - The receiver's window began 1.6 time constants after the LO started. The gain read about 0.1 dB high and the image rejection (62 to 64 dB) was the start-up transient.
     - minor
     - The bench clock starts in phase 0, so the operating point already charges the RF coupling to VCM.
     - receiver; a 1.2 us run read the gain within 0.002 dB from the 0.4 to 0.6 us window to the 1.0 to 1.2 us window (design notes)
   * - 28
     - The documents claimed that every unmet figure was on signoff/pending and named checks that did not exist yet, and the README's figures named no run.
     - minor
     - Stretch misses are printed, not listed. Each results table names its commit and command.
     - README; this table
   * - 29
     - 280 uV of noise and -66 dBc at 300 mV per tone give 59.5 dB at 120 Ohm, under the 60 dB target. The 85 C high-passive crossing (419 uV) gives 57.1 dB before distortion.
     - serious
     - 230 uV at tt and 260 uV at every locked corner, -68 dBc at 300 mV per tone. The estimate is recorded per corner.
     - tia_noise and tia_im3 at 120 Ohm; doc/running_drive.md; the model's sndr_opt row, 59.9 dB at ff_hot against the 60 dB target (doc/design_notes.md); make crossed-model
   * - 30
     - 300 mV per tone takes one output to 0.17 V at ss_cold, and a 60 mV share of the 3 sigma offset takes it to 0.11 V, where the output NMOS leaves saturation.
     - serious
     - The 300 mV figure is taken with the 3 sigma offset applied as a DC current into one virtual ground.
     - tia_im3 (im3_120_300_dbc); make mismatch; the model's characteristic is fitted to stepped two-tone records with the same offset applied (benches/model/tia_steps.sp)
   * - 31
     - A 58 deg schematic target left about 52.7 deg at a crossing before extraction.
     - serious
     - 60 deg at the locked corners and 57 deg at the crossings, on the schematic, with 2 deg budgeted for extraction.
     - tia_loop at the locked corners; make crossed; dm_phase_margin in signoff/ota.toml on the extracted ota
   * - 32
     - The bench table gave sndr_opt_db at 500 Ohm and the source-impedance section at 120 Ohm, 8 dB apart.
     - serious
     - sndr_opt_db is taken at 120 Ohm per side, with the 500 Ohm value printed beside it.
     - the model bench and its planted fault (tail_tenth)
   * - 33
     - The receiver's window reads the gain about 0.1 dB high, against a 1 dB agreement row for the model.
     - minor
     - Same fix as finding 27.
     - receiver
   * - 34
     - A typical bandwidth near 12.0 MHz put the -40 C low-passive crossing at 16.45 MHz.
     - minor
     - Typical bandwidth 11.75 MHz (Cf trimmed).
     - bandwidth row; make crossed
   * - 35
     - The gain target was given as 23.5 dB in one place and 22.5 dB in another.
     - minor
     - 23.0 dB at every corner.
     - conversion_gain row (the design target is read from its printed figures)
   * - 36
     - The first drawing lost 3.9 deg of DM margin at ff_hot (60.35 against 64.2 deg), twice the 2 deg budget. Each first-stage output carried 354 fF against a 20 fF estimate, and removing it restored 69.9 deg.
     - serious
     - Drains of the pair and the loads on local interconnect, the rows holding the first-stage outputs placed together, their spines beside the pair, and room around their tracks: 229 and 213 fF.
     - dm_phase_margin in signoff/ota.toml and signoff/eritia.toml, on the extracted ota
   * - 37
     - Magic's netlist of the drawn ota holds every finger as a device, and the receiver bench ran past 21 minutes a corner against its 25 minute limit.
     - minor
     - Parallel fingers are joined (layout/merge.py). signoff's pex check holds the joined netlist to the schematic and to Magic's capacitance, and the same benches on both netlists agree (design notes).
     - pex in signoff/ota.toml; tests/test_layout.py
   * - 38
     - With the drawn second-stage load, IM3 at 120 Ohm and 300 mV per tone read -67.7 dBc at ff_hot, under the -68 dBc target.
     - minor
     - C2 trimmed from 35 to 33 um for the extra load.
     - im3_120_300 stretch row on the extracted ota
   * - 39
     - The optimum SNDR read 60.5, 61.8 and 59.9 dB at tt, ss_cold and ff_hot, 56.7 to 57.3 dB at three hot crossings, and nothing at three more, where the fifth-order characteristic missed the stepped products by 3.1 to 3.3 dB against the bench's 3 dB bound.
     - serious
     - The outputs at VDD/2, a quieter first stage, and a characteristic of a cubic with up to three knots a side, fitted to the stepped products.
     - sndr_opt row and sndr_opt_target stretch row; make crossed-model (doc/sweeps/crossed_model.txt)
   * - 40
     - At the optimum the largest distortion term was clipping (-66.5 to -67.7 dBc), from the swing below the 0.5 V common mode that the outputs shared with the virtual grounds, which capped the optimum near 280 mV per tone.
     - serious
     - Rls from each virtual ground to VSS lifts the outputs to VDD/2, with VCMI at 5/9 of it.
     - tia_im3 prints the outputs' extremes at the optimum level; tia_ac takes the headroom at the trough of that swing (vds_margin_peak_v)
   * - 41
     - The 120 Ohm noise was 223 uV at tt and 306 to 329 uV at 85 C with high passives, of which the OTA gave about 190 uV at tt.
     - serious
     - First stage at about 1.9 mA (a 2.1 mA mirror ratio) with a pair at l = 0.5 um, whose higher gain keeps the second stage's noise out, and a lag network and lower Rz for the loop.
     - noise_120 and noise_120_tt stretch rows; make crossed
   * - 42
     - The input pair kept 24 mV of VDS - VDSAT at fs, 1.9 V, 85 C with low passives, and the CMFB tail 84 mV at ss_cold.
     - minor
     - An NMOS lvt CMFB pair with a tail mirrored from a wider BIASN diode.
     - headroom stretch row (tia_ac.vds_margin_v); make crossed
   * - 43
     - The drawn ota covered 98,390 um2, mostly routing channels and spines.
     - minor
     - Device rows folded and placed side by side, capacitor rows packed to one width, a capacitor pair in a device row, spines over the rows.
     - signoff/ota.toml (area figure), README
   * - 44
     - measure/ imported in a circle (receiver, model, blocks).
     - minor
     - The LO window code moved to measure/gates.py, which every bench imports.
     - tests/test_imports.py
   * - 45
     - The whole chain read about 4 dB more third-order distortion than the TIA alone at ss_cold, and the model kept the TIA's coefficients after a check at tt only.
     - serious
     - make chain runs the whole chain at the optimum level and 6 dB under it at tt, ss_cold and ff_hot, against the model at the same levels without the offset, and prints the agreement.
     - make chain (doc/sweeps/chain.txt)
   * - 46
     - 31 slices with a selector on every gate net add about 1,500 MOS to every whole-circuit transient (plan review 24).
     - serious
     - Five binary groups with one selector each, a short vm_block bench, at most two receive-length transients a corner in vm_cancel.
     - vm_group_error row (vm_block.group_error_units) and the vm_group_rotation fault; vm_cancel runs its three codes in one transient; the timed transient and the vm's 214 MOS in doc/design_notes.md (Cancel mode)
   * - 47
     - vm_lo as a copy of lo_driver with 124 selector inputs per line takes the cancel mode to 39 to 42 mW (plan review 25).
     - serious
     - vm_lo sized for its own load, 20 selector inputs per line, a cancel-mode power row of the project's own.
     - power_cancel row (vm_cancel.power_mw at tt)
   * - 48
     - Two tones of 420 mV with half the 3 sigma offset leave the output devices 0.17 V, not 0.2 V (plan review 26).
     - minor
     - The headroom figure takes the output devices at the optimum level's trough.
     - tia_ac.vds_margin_v (vds_margin_peak_v)
   * - 49
     - The SNDR basis left out the even-order products that the offset raises (plan review 27).
     - minor
     - Even-order products budgeted at -72 dBc at the optimum level with the offset.
     - even_120_opt stretch row (tia_im3.even_120_opt_dbc); the model's split (even_opt_dbc)
   * - 50
     - Rf + Rls load each output to VSS and take about 4.6 dB from the CMFB loop gain at ff_hot (plan review 28).
     - minor
     - The CMFB is an NMOS pair with a 1:1 mirror into CMO, sized for the load.
     - cmfb_gain_crossed stretch row (tia_loop.cmfb_dc_db at the supply and temperature crossings); make crossed
   * - 51
     - tia_ac took its 100 kHz reference 0.42 dB under the flat band, because its 10 nF coupling capacitors put a 32 kHz high-pass there, so the 500 Ohm bandwidth read about 1 MHz high (10.8 MHz read as 11.8 MHz at tt).
     - serious
     - The source sits at VCMI with no coupling capacitor, and Cf was retrimmed for 11.8 MHz at tt.
     - bandwidth row; make crossed
   * - 52
     - Counted run by run, the planned CI reached 180 core-minutes before any short bench, and with the vm's mismatch samples in the model bench and the model fault sharing one core the eritia configuration neared 80 minutes (plan review 29).
     - serious
     - The transient decks take KLU, the receiver and the chain read a 100 ns window by a fit at the known tones, vm_cancel runs its three codes in one transient, the mixer's configuration runs the receive path without the vm and without the model, gff_uncrossed moves to signoff/ota.toml, and every ngspice run's CPU is recorded. The cancel mode's model bench and the rotation fault's move to the drawn vm come with that work.
     - doc/ci_time.md (measure/cputime.py, printed by every CI run); doc/sweeps/klu.txt; vm_model and vm_layout in signoff/pending
   * - 53
     - vm_block reads each group's current from device probes of the schematic, which the drawn vm's extraction renames, so the group row, vm_cancel's groups and the rotation fault would read nothing (plan review 30).
     - serious
     - A group's vector at phase p from the change at the held nodes when that group alone turns from p to p + 2, the switch currents kept as a second reading on the schematic.
     - open: vm_block_outputs in signoff/pending
   * - 54
     - A tone a fraction of a unit off the cell's centre moves the cancellation by about a dB, and one transient a corner cannot show where the tone landed, so a vm whose worst cell gives 22 dB could pass the 24 dB row (plan review 31).
     - serious
     - vm_cancel sets the code, its complement and the code turned a quarter in one transient and works out the cancellation of a tone at the true centre of its cell from the measured vectors, printing where the tone landed and its own cancellation beside it.
     - cancellation_tt and cancellation rows (vm_cancel.cancel_db, landed_db, placement_units); tests/test_vm.py
   * - 55
     - A largest step anywhere from 5 to 50 ps repeats the same time grid, and a low-pass or LO-period averaging removes only faults of the analysis, so the chain's odd-order floor was not yet told apart from the numerical solution (plan review 32).
     - serious
     - The diagnosis changes the solution itself (1 ps step, gear, reltol 1e-6) and adds a level 12 dB under the half level; a surviving floor gets its own term in the model.
     - open: chain_model_agreement in signoff/pending
   * - 56
     - At the landed 3.19 um pitch the vm's resistors alone take about 14,600 um2, over the 12,000 um2 box (plan review 33).
     - minor
     - One shared precision-resistor region at 1.6 um pitch or less.
     - open: vm_layout in signoff/pending
   * - 57
     - vm_block holds the baseband nodes with 10 Ohm, so the cancel mode's 110 Ohm drive cannot be read from it (plan review 34).
     - minor
     - One more 32 ns case with the reference at rest and a tone of known EMF at the held nodes, for the model.
     - open: vm_model in signoff/pending
   * - 58
     - The rotation fault patches spice/vm.spice with no build step, so once the vm is drawn every bench would simulate the unpatched extraction (plan review 35).
     - minor
     - The fault rebuilds the extraction and the layout script follows the patched netlist.
     - open: vm_layout in signoff/pending
   * - 59
     - A 1 dB tolerance on image rejection for keeping KLU is tighter than the receiver's own spread between two windows of one run (plan review 36).
     - minor
     - The tolerance is the measured spread between windows of one record.
     - doc/sweeps/klu.txt, with the spread from doc/sweeps/settling.txt
   * - 60
     - With SCK the only clock, vm_ctrl's decoder and SEL register are untimed and every path has about 19 ns of slack, so no setup row could fail (plan review 37).
     - minor
     - SLD is declared as a clock with the relation to SCK that the load sequence has.
     - open: vm_ctrl_flow in signoff/pending
   * - 61
     - vm_cancel placed its self-interference from the block grid times one factor found at tt. At a cell in another quadrant at tt the tone landed more than 2 units off, about 10 % short and 5 degrees turned, and cancelled under 24 dB: a group at phase 0 or 2 drives the path that the mixer joins to the RF port, a group at phase 1 or 3 a path that it leaves open.
     - serious
     - vm_cancel measures both axes at its corner with the quarter-turned code and works out the cancellation at the true centre by superposition. Its tests include a grid whose two axes differ.
     - cancellation rows; vm_cancel.axis_ratio_db and axis_turn_deg; tests/test_vm.py; the model's two axes are open with vm_model
   * - 62
     - The chain's third-order products 6 dB and 12 dB under the optimum fall 10 to 12 dB per 6 dB, so they are a third-order term about 20 dB above the TIA alone's, which the model, fitted on the TIA alone, does not hold.
     - serious
     - The model takes a third-order term at the virtual ground from the block that makes it, at the same corner.
     - open: chain_model_agreement in signoff/pending
   * - 63
     - tia_loop judged the TIA alone at 500 and 120 Ohm. With the input open and the mixer's and vm's 0.4 pF, ff, 1.7 V, 85 C read 53.65 deg.
     - minor
     - Ch 1.15 pF; the bench carries that load.
     - dm_phase_margin rows
