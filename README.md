# eritia

eritia is the baseband of a mixer-first auxiliary receiver for a SKY130 full-duplex transceiver. A 4-path 25 % passive mixer of nfet_01v8 switches, driven by inverter-chain LO drivers, commutates a differential RF input at 0.9 GHz into the virtual grounds of two differential transimpedance amplifiers (I and Q). Each TIA closes a three-stage OTA with Rf = 2.5 kOhm (res_high_po) and Cf (cap_mim_m3_1). The OTA is stabilised by a feed-forward transconductor Gff that senses the first-stage output and returns its current through series capacitors into the virtual ground, where Cs sits, with crossed wires so that this local loop is negative for the differential mode. The outputs sit at VOCM = VDD/2, which the bias cell makes and a continuous-time CMFB holds, and a level-shift resistor Rls = 1.25 Rf from each virtual ground to VSS sets the input common mode VCMI = 5/9 VOCM (about 0.5 V), where the switches have low resistance. Every current is mirrored from a 10 uA bench reference. The receiver feeds a digital canceller that copies the transmitter's own noise and distortion, so in-band linearity and bandwidth matter more than noise figure.

```
              CK0..CK3 (bench, 25 %, 0.9 GHz)
                 |
                 +-- lo_driver x4 ---- LO0..LO3 ----+
                 |                                  v
  RFP/RFN -------------------------------------- mixer ---+-- BBIP/BBIN --- tia (I) --- OUTIP/OUTIN
                 |                                         |
                 +-- vm_lo x4 (gated) -- VL0..VL3 --+      +-- BBQP/BBQN --- tia (Q) --- OUTQP/OUTQN
                                                    v      |                   ^
  XP/XN (reference) ------------ vm (31 slices in 5 groups) -+                 |
                                                    ^                          |
  SCK, SDI, SLD, RSTN --- vm_ctrl --- SEL[19:0], VMEN                          |
  IREF (10 uA) ---- bias ---- bias lines, VOCM --------------------------------+
```

A cancel mode adds a vector modulator (vm), a sliced copy of the mixer that downconverts a reference of the transmitter into the same virtual grounds with a programmable complex weight, so that the TIAs see the input less its linear part. Its code comes from vm_ctrl, a small block of synthesisable SystemVerilog. Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the mixer, the LO drivers, the ota and the bias are also drawn. A real-number SystemVerilog model gives the optimum SNDR. The datasheet is doc/datasheet.md.

## Results

The mixer, the LO drivers, the ota and the bias are drawn (layout/), and every bench simulates their Magic extractions, with capacitance only. The TIA's Rf, Rls, Cf, Rz, Cs and Ch, the vm and the lines between the cells are not drawn; they are simulated from spice/tia.spice, spice/vm.spice and the floorplan's wire loads in spice/eritia.spice. Every figure in this section, and in Cancel mode below, comes from one clean-clone CI run (`.ci/run`, which runs `make test`) at commit 2e89eb6, at tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high) and ff_hot (ff, 1.9 V, 85 C, res and cap low). Noise figures are .noise estimates on one TIA, because .noise cannot see noise that the mixer folds down. Runs of the design before this one are in doc/design_notes.md.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| conversion gain (receiver.gain_db) | 22 to 32 dB | 24.20 | 24.53 | 23.27 |
| image rejection (receiver.irr_db) | 30 dB or more | 82.2 | 70.7 | 79.8 |
| total power (receiver.power_mw) | 40 mW or less at tt | 30.70 | 27.05 | 34.59 |
| IM3 at 500 Ohm, 250 mV per tone (tia_im3.im3_dbc) | -50 dBc or less | -100.7 | -100.8 | -100.8 |
| DM phase margin (tia_loop.dm_pm_deg) | 55 deg or more | 74.6 | 61.8 | 60.9 |
| CM phase margin (tia_loop.cm_pm_deg) | 50 deg or more | 56.8 | 56.7 | 57.3 |
| -3 dB bandwidth (tia_ac.bw_mhz) | 9 to 16 MHz | 11.86 | 9.47 | 15.51 |
| output noise 0.1 to 10 MHz (tia_noise.vn_uv) | 150 uV or less at tt | 95.7 | 88.7 | 97.7 |
| start-up (startup.settle_us) | 2 us or less | 0.22 | 0.35 | 0.33 |
| optimum SNDR at 120 Ohm per side (model.sndr_opt_db) | 58 dB or more | 67.8 | 68.5 | 67.6 |
| model gain error (receiver.model_gain_error_db) | 1 dB or less | 0.22 | 0.32 | 0.19 |
| cancellation at the centre of a cell at 90 % of the grid's inscribed radius (vm_cancel.cancel_db) | 24 dB or more | 25.96 | 26.49 | 25.77 |
| vm_ctrl's testbench, failed checks (vm_ctrl_bench.failures) | 0 | 0 | | |

The optimum SNDR comes from the real-number model, whose parameters are fitted to block simulations of the same netlists at the same corner, and the model gain error compares its conversion gain with the receiver transient. The logic flow's rows (logic_setup_ss, logic_setup_ff, logic_hold_ss, logic_hold_ff and logic_routing) are not built, and they stand in signoff/pending. Each drawn cell's own configuration holds its locked row on that cell alone: the mixer's conversion gain in the receive path without the vm, 24.24, 24.57 and 23.31 dB, the LO drivers' image rejection, 43.8 dB at 3 sigma of 30 mismatch samples at tt (200 dB at the corners, where four identical drivers leave no image), the ota's DM phase margin, 74.6, 61.7 and 61.4 deg, and the bias's start-up, 0.22, 0.35 and 0.33 us.

The project adds rows of its own in the same run:

| row | limit | result |
|---|---|---|
| dm_phase_margin_crossed (1.7 and 1.9 V, -40 and 85 C on every locked corner) | 55 deg or more | 56.7 deg worst |
| cm_phase_margin_crossed | 50 deg or more | 54.0 deg worst |
| startup_crossed | 2 us or less | 0.38 us worst |
| im3_crossed | -50 dBc or less | -94.3 dBc worst |
| power_cancel (vm_cancel.power_mw at tt) | 40 mW or less | 34.26 mW |
| vm_group_error (vm_block.group_error_units) | 0.5 unit or less | 0.087 units worst |

Stretch rows are printed by the run and gate nothing. Of these, only the output offset is missed: -57.3 to 56.4 mV at 3 sigma of 30 samples at tt, untrimmed, against 20 mV (the stage offsets reach the output with a DC noise gain of about 23 when the inputs are joined by 240 Ohm). The optimum SNDR meets its 66 dB stretch row (67.6 to 68.5 dB), and the design-target rows are met: sndr_opt_target (63 dB), IM3 at 500 Ohm under -60 dBc, noise under 125 uV at every corner, noise at 120 Ohm under 245 uV at every corner and 215 uV at tt (179.6 to 215.3 uV), IM3 at 120 Ohm with the 3 sigma offset under -68 dBc at 300 mV per tone and under -72 dBc at the optimum level, the even-order products there under -72 dBc, the CMFB loop gain at the supply and temperature crossings over 33 dB (38.3 dB worst), the headroom over 50 mV (0.101 V at ss_cold), the receive-mode power under 32 mW (30.70 mW) and the gain over 23.0 dB (23.27 dB at ff_hot).

Design figures from the same run:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| switch conduction at VCMI + Vth, lowest phase (receiver.duty_min_pct), % | 24.7 | 24.5 | 24.8 |
| I/Q overlap at VCMI + Vth (receiver.overlap_ps), ps | 0 | 0 | 0 |
| VOCM and VCMI (receiver.vocm_v, vcmi_v) | 0.900 / 0.496 V | 0.850 / 0.473 V | 0.950 / 0.518 V |
| DM phase margin at 500 Ohm / 120 Ohm / open input | 84.4 / 76.1 / 74.6 deg | 71.1 / 103.1 / 61.8 deg | 62.0 / 64.5 / 60.9 deg |
| DM loop gain at 7 MHz, 500 Ohm (tia_loop.dm_t7_db), dB | 38.8 | 39.1 | 38.6 |
| peak CM return ratio at the virtual ground (tia_loop.cm_peak_db), dB | -8.5 | -5.4 | -10.4 |
| CMFB loop gain at 1 kHz (tia_loop.cmfb_dc_db), dB | 40.2 | 41.3 | 39.0 |
| Gff admittance at 10 MHz (tia_loop.gff_y10_ms), mS | 0.27 | 0.46 | 0.20 |
| worst VDS - VDSAT in the ota, at rest and at the optimum level's trough (tia_ac.vds_margin_v), V | 0.166 | 0.101 | 0.183 |
| bandwidth at 120 Ohm (tia_ac.bw_120_mhz), MHz | 11.83 | 9.43 | 15.50 |
| noise at 120 Ohm (tia_noise.vn_120_uv), uV | 202.5 | 179.6 | 215.3 |
| IM3 at 120 Ohm, 250 mV per tone (tia_im3_120.im3_120_dbc), dBc | -92.2 | -92.4 | -92.2 |
| IM3 at 120 Ohm, optimum level (0.53 V per tone), 3 sigma offset (tia_im3_120.im3_120_opt_dbc), dBc | -76.9 | -76.9 | -77.0 |
| even-order products in the same case (tia_im3_120.even_120_opt_dbc), dBc | -82.5 | -81.6 | -84.2 |
| IM3 change for 6 dB of tone, 500 Ohm / 120 Ohm at the optimum level | 12.2 / 14.2 dB | 12.2 / 14.4 dB | 12.4 / 14.1 dB |
| model's optimum level per tone and its split: noise / IM3 / even order / clipping | 532 mV: -68.6 / -80.8 / -87.4 / -77.4 dBc | 529 mV: -69.7 / -81.0 / -86.9 / -76.4 dBc | 564 mV: -68.5 / -80.0 / -88.6 / -76.5 dBc |

Each IM3 figure is printed only when its product moves 9 dB or more for 6 dB of tone level, and each even-order figure when its products move 3 dB or more against the tones, so a settling step or drift cannot pass as distortion. At the optimum level the third-order products move more than 12 dB, because terms past the cubic begin there. The TIA at the receiver's own drive and its swing are in doc/running_drive.md, and the SNDR budget per corner in doc/datasheet.md.

The four drawn LO drivers take 12.15 mW at tt, and 10.40 and 14.36 mW at ss_cold and ff_hot (lo_match.lo_power_mw in signoff/lo_driver.toml's run, into the mixer's schematic). That is over their 8 mW design budget, which sizing alone could not reach on the schematic (11.6 mW), and the drawing adds 108 fF of its own wiring (doc/design_notes.md). The image rejection fell from about 102 dB on the mixer's schematic to the figures above with it drawn, where the four baseband nets are not loaded exactly alike: the RF nets couple about 106 fF into them inside the switches, the mixer's near and far baseband tracks couple I and Q by 9.5 fF, and the LO lines cross only the bottom baseband channel. The receiver reads its image rejection over 100 ns, where it wanders by a few dB from window to window (doc/sweeps/settling.txt).

## Layout

![ota layout](doc/ota_layout.png)

The ota cell, with its CMFB, is drawn by layout/ota.py, a klayout.db script that draws every device from layers and reads its sizes and wiring from spice/ota.spice. `make gds` writes build/gds/ota.gds, and `make layout-png` writes the picture above from it (generated, committed with its generator). Most MIM capacitors stand in four rows on the left, no wider than the output coupling pair (xcap, xcan), and the devices in seven rows on the right. From the bottom, the device rows hold the long resistors with the output NMOS, the Gff loads with the CMFB and bias NMOS and the Gff load resistors, the short resistors with the second stage and the Gff input capacitors (xccp, xccn), the first-stage loads, the input pair, half of the first-stage tail with Gff and its tails, and the other half of the tail with the output PMOS and the second-stage and CMFB loads. Each device row has its own taps and an m2 channel above and below, and each capacitor row an m4 channel below. A capacitor in a device row stands at the right end, clear of the spines, and its plates are taken down on m3 to that row's m2 channel. Every net that leaves its channel is joined by an m3 spine, and the spines stand over the device rows. The script splits poly resistors into series segments of at most 12 um, and a plan entry NAME:K/N draws the K-th of N folds of a device's fingers.

| group | arrangement |
|---|---|
| input pair (xm1p, xm1n) | one diffusion in a row of its own, units of two fingers in ABBA order (nf / 4 groups, 16 at nf = 64), shared tail, a tail-tied dummy finger at each end. A pair folded over several rows takes BAAB in its odd folds |
| first-stage tail (xm1t) | two folds, in the two PMOS rows above the pair |
| Gff pair (xmfp, xmfn) | A, BB, A halves, each in the well of its own source, dummy fingers at every end |
| first-stage loads (xm1lp, xm1ln) | islands of two fingers in AB order, VSS dummies at both ends, the second-stage mirror in the row below beside its degeneration resistors |
| first-stage outputs (o1p, o1n) | drains on local interconnect, 1.5 um of room around every track and spine, a supply between the two |
| signal tracks and spines | only a supply (VDD, VSS or a 0.4 um VSS shield) beside any signal track or spine, with the common-mode and bias nets grouped beyond a supply, so that neither side of a pair couples into a common-mode node. The capacitor rows' m4 tracks cross over the device rows on their way to the spines, two layers above the m2 channels |

signoff/ota.toml (kind analog) lists the ota alone and runs the kit's KLayout deck, Magic's full rules, netgen LVS, Magic's extraction (capacitance only) and the locked DM phase margin on the extracted cell. The extracted netlist that every bench simulates is Magic's, with its parallel fingers joined into one device each by layout/merge.py (`make extracted`), because the receiver bench took over 21 minutes a corner with every finger apart. signoff's pex check holds the joined netlist to the schematic and to Magic's capacitance, and tia_loop, tia_noise, tia_ac and tia_im3 read the same on both netlists at tt (design notes).

| figure (signoff/ota.toml in the run named in Results) | value |
|---|---|
| DRC (KLayout deck, Magic's rules) | 0 errors |
| LVS (netgen) | match |
| area | 58,204 um2 (the bounding box, 238.6 by 243.9 um) |
| Magic's wiring capacitance | 5.54 pF (ota.wiring_fF), the capacitors' fringe and bottom plates included |
| Magic's capacitance on o1p / o1n | 218 / 236 fF, coupling included |
| DM phase margin, extracted, tt / ss_cold / ff_hot | 74.6 / 61.7 / 61.4 deg |

Antenna rules and density are not checked. The planted layout fault (tests/faults/pair_drain_cut.patch) leaves one drain of the input pair on a track of its own, and LVS must fail. The planted circuit fault gff_uncrossed (Gff's outputs wired straight, with the layout drawn again from that netlist) must fail the DM phase margin here.

### Mixer, LO driver and bias

![mixer layout](doc/mixer_layout.png)

layout/mixer.py draws the eight switches in two rows mirrored about a middle channel that carries RF and LO. Each of the four columns is one phase, so LO0 to LO3 leave the bottom edge in phase order. The top row holds s0p, s1p, s2n and s3n and the bottom row s0n, s1n, s2p and s3p, so each baseband net stays in its own row's outer channel. Each RF net is fed halfway between its two switches on each side, and RFP and RFN cross at the centre, so every switch sees the same RF line. In each baseband channel the nets change tracks at the middle, so every baseband net runs half its length on each track. Two-finger dummies stand at both row ends, and a VSS track shields the outside of each channel.

![lo_driver layout](doc/lo_driver_layout.png)

layout/lo_driver.py draws the four stages in a row, CK on the left edge and LO on the right, each stage's PMOS over its NMOS with two m2 tracks between them. The supplies are 2 um straps on m1, m2 and m3, and LO is 1.2 um wide. One drawing serves all four phases.

![bias layout](doc/bias_layout.png)

layout/bias.py splits each mirror device in two halves placed symmetrically about its row's centre (NMOS row A B A' B' C R R C B' A' B A, PMOS row A B A' B' R R B' A' B A), with tied dummies at both ends, so every output has its centroid at the reference's. The divider's upper and lower segments alternate in pairs (ULLUULLUULLUULLUUL) between a dummy segment at each end, and the two segments at VOCM stand side by side.

Each cell has a configuration of kind analog (signoff/mixer.toml, signoff/lo_driver.toml, signoff/bias.toml) that lists the cell alone, runs the same decks as the ota's and its own locked row with the cell extracted. Its bench fixture brings in the other leaf cells (benches/mixer_fixture.inc, benches/startup_fixture.inc, and spice/bias.spice in benches/lo_match.sp), with the ota as drawn. `make gds`, `make extracted` and `make layout-png` build every drawn cell. The planted layout fault of the mixer (tests/faults/mixer_lo_swap.patch) exchanges the LO1 and LO2 lines, and LVS must fail.

| figure (each cell's own configuration in the run named in Results) | mixer | lo_driver | bias |
|---|---|---|---|
| DRC (KLayout deck, Magic's rules) | 0 errors | 0 errors | 0 errors |
| LVS (netgen) | match | match | match |
| bounding box | 73.8 by 30.2 um (2,229 um2) | 26.7 by 18.4 um (491 um2) | 114.6 by 58.7 um (6,720 um2) |
| Magic's wiring capacitance | 381 fF | 108 fF | 260 fF |
| locked rows, tt / ss_cold / ff_hot | conversion_gain 24.24 / 24.57 / 23.31 dB, in the receive path without the vm | downconversion 200 / 200 / 200 dB (no image without mismatch), downconversion_mismatch 43.8 dB at 3 sigma at tt | startup 0.22 / 0.35 / 0.33 us |

### Floorplan

The mixer sits at the centre with the four LO drivers side by side under it, each turned a quarter so that its output faces the LO pin of its phase. TIA I stands left of the mixer and TIA Q right of it, each ota mirrored so that its input spines are nearest the mixer, and the bias cell stands above the mixer between the two TIAs. The lines between the cells are set from this floorplan in spice/eritia.spice, on m3 at Magic's default capacitance for the kit (12.37 aF/um2 of area and 40.99 aF/um of each edge to substrate).

| line | from, to | length | width | load |
|---|---|---|---|---|
| LO0 to LO3 | each driver's output to its mixer pin | 15 um | 2 um | 1.6 fF |
| RFP, RFN | eritia's RF pins on the top edge to the mixer's centre | 100 um | 1 um | 9.4 fF |
| BBIP, BBIN, BBQP, BBQN | mixer to each TIA's virtual ground | 150 um | 1 um | 14 fF |
| VOCM | bias to both TIAs | 300 um | 1 um | 28 fF |
| BIASN_I, BIASP_I, BIASN_Q, BIASP_Q | bias to its TIA | 150 um | 1 um | 14 fF |

## Recorded sweeps

These run outside CI and write their output, failures included, to doc/sweeps/. Each record names the commit that made it.

| target | what it runs | record |
|---|---|---|
| make crossed | tia_ac, tia_loop, tia_noise, tia_im3, tia_im3_120 and startup (sweeps/crossed.toml) and lo_match (sweeps/crossed_lo.toml) at 14 crossings of process (tt, ss, ff, sf, fs), supply, temperature and passive corner (sweeps/crossings.toml) | doc/sweeps/crossed.txt |
| make crossed-receiver | the receiver at the four crossings that bind the LO drivers and the gain | doc/sweeps/crossed_receiver.txt |
| make crossed-model | the model bench at the same 14 crossings | doc/sweeps/crossed_model.txt |
| make mismatch | tia_loop and tia_im3 at tt under 10 mismatch samples (sweeps/mismatch.toml) | doc/sweeps/mismatch.txt |
| make chain | the whole chain at tt, ss_cold and ff_hot with RF tones at LO + 3 and LO + 5 MHz, at the optimum level on I and 6 dB under it, against the model at the same levels with a characteristic stepped without the offset (sweeps/chain.toml, measure/chain.py) | doc/sweeps/chain.txt |
| make plots | the model and tia_loop at the three locked corners, then the datasheet's curves (doc/plot.py) | doc/plots/ |
| make vm-switch | the whole circuit at tt switched from the receive mode to the cancel mode at 0.4 us and back at 1.2 us in one 2 us transient, VMEN and SEL stepping through 1 kOhm with 100 ps edges, and the time after each change until the outputs repeat period to period within 0.1 % of the tone (sweeps/vm.toml, measure/vm_switch.py) | doc/sweeps/vm_switch.txt |
| make vm-mismatch | vm_block at tt under 30 mismatch samples, and the grid's worst cell at 3 sigma (sweeps/vm.toml) | doc/sweeps/vm_mismatch.txt |
| make settling | records from time zero at tt, ss_cold and ff_hot: the receiver for 0.6 us, and vm_cancel's three codes for 0.25 us each, with the time after which each window stays within 0.02 dB of gain, no more than 2 dB under the image rejection of the record's last third, or within 1 % of the largest output (sweeps/settling.toml, measure/settling.py) | doc/sweeps/settling.txt |
| make klu | every transient bench of eritia and the mixer's chain at tt with `.option klu` and, in a copy without it, with the default solver, row by row (measure/klu.py) | doc/sweeps/klu.txt |

make vm-switch was started at commit 5991334 and had not finished after 106 minutes of CPU, so it has no record yet (signoff/pending, vm_switch_record).

What the crossings show, and which of them became rows, is in doc/crossed_corners.md. make crossed was run at commit d555bc9, make mismatch at 4863856, make plots at cd1e9a3, make settling at b74f1f9 and make klu at 80cb373, all with Ch at 1.15 pF. make crossed-model was last run at commit 95e73ba, make chain at 694e646, before the vm, and make crossed-receiver at a99c616, before the outputs moved to VDD/2; all three come from before Ch fell from 1.9 pF, and none was run again. make chain's third-order products agree with the model's within 2.7 dB at the optimum level, but 6 dB lower they stay near -76 dBc where the model reads -93 dBc, so the comparison is open (doc/design_notes.md). make klu read every row of the transient benches at tt to the fourth decimal with and without KLU, while the cancel-mode transient took 211 s of CPU with it and 265 s without.

Every row that is not met and every part of the specification not yet built is listed in signoff/pending, which CI prints. Stretch rows that are missed are printed by the run, not listed. The design's failures and their fixes are kept in doc/design_notes.md, and the review of the plan in doc/design_review.rst.

## Set-up

The two commands below do all the set-up on a fresh machine with ngspice, Icarus Verilog, Verilator, Magic, netgen, the SKY130 kit under $PDK_ROOT (sky130A) and the sign-off command `signoff` on the PATH. They make a Python virtual environment in .venv with numpy, scipy, pytest, matplotlib and the klayout module, and build the GDS and the extraction of every drawn cell (mixer, lo_driver, ota, bias) before any simulation.

```
make          # the whole receiver at tt, with its figures printed
make test     # measurement and layout-script tests, then signoff run on each configuration in signoff/
```

`make bench BENCH=tia_loop CORNER=ss_cold` runs one bench at one corner. CI runs `.ci/run`, which checks the tools, extracts the drawn cells four at a time and runs `make test`. The tests run beside the sign-off, the configurations run side by side, and each log is printed whole once it ends, followed by the CPU time of every ngspice run and the record of their sums (measure/cputime.py). The clean-clone run named in Results took 10.8 minutes on 8 cores (648 s, with the extraction and the tests), and its ngspice processes 53.5 core-minutes of CPU (doc/ci_time.md), within the 20 minutes and 120 core-minutes aimed at. The host where the CI time was cut takes about twice the CPU per time point (952 s against 458 s for 0.6 us of the receiver at tt with KLU), and there the design of commit b0ef19d took 23.9 minutes and 138.8 core-minutes, so the CI time stays in signoff/pending (ci_time) until it holds on such a host too. The CPU time of a run also grows with the load beside it: 40 ns of one deck took 28.3 s alone on that host and about 37 s with eight running (doc/design_notes.md, CI time).

`signoff` is a tool the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. In the run named in Results, signoff/mixer.toml, lo_driver.toml, ota.toml and bias.toml end SIGNOFF PASS (the mixer's LO fault and the ota's pair fault are caught by LVS, and Gff's uncrossed outputs by the ota's phase margin), and signoff/eritia.toml ends SIGNOFF OPEN: every built row is met, the vm group and vm_ctrl decoder faults are caught, and the model fault (tail_tenth) is not counted as caught, because every analog bench refuses the starved copy instead of reading it. That miss stands in signoff/pending, with the logic flow's rows and the cancel mode's parts not yet built (vm_ctrl through the OpenROAD flow, vm_block read from the held nodes, the drawn vm, the vm in the model) and the CI time.

## Cells

| cell | file | contents |
|---|---|---|
| mixer | spice/mixer.spice, layout/mixer.py | 8 nfet_01v8 switches of 150 um / 0.15 um. Phase k connects RFP to path k and RFN to path k+2 |
| lo_driver | spice/lo_driver.spice, layout/lo_driver.py | four-inverter chain from one bench phase to the two switch gates of that phase, 12.6 mW for all four at tt as drawn |
| ota | spice/ota.spice, layout/ota.py | lvt PMOS input pair (896 um / 0.5 um) at 1.9 mA with source-degenerated NMOS loads and a lag network across its outputs, degenerated NMOS second stage, class-AB output with the NMOS gate driven from the CMFB and AC-coupled to the second stage, Gff with its three high-pass orders, CMFB with an NMOS lvt pair |
| bias | spice/bias.spice, layout/bias.py | mirrors of the 10 uA reference to 20 uA lines for each OTA, and VOCM as half of VDD from 18 equal resistor segments |
| tia | spice/tia.spice | ota with, per side, Rf (four 625 Ohm units), Rls (five of the same units) to VSS, Cf (about 5.5 pF), Rz (about 167 Ohm) in series with Cs (34 pF) and Ch (1.15 pF) |
| vm_slice | spice/vm_slice.spice | the switches of a group's slices, eight nfet_01v8 of 2 um a slice in the mixer's pattern, one device of the group's width at each position |
| vm_sel | spice/vm_sel.spice | one group's selector: sixteen lvt PMOS pass devices, select inverters, and gate nets held low while VMEN is low |
| vm_lo | spice/vm_lo.spice | NAND of one clock phase and VMEN, and a line driver into about 0.3 pF |
| vm | spice/vm.spice | four vm_lo, and for each group a vm_sel, a vm_slice and its 2^g resistors Rv per side (32 kOhm each) |
| eritia_rx | spice/eritia.spice | the receive path: mixer, four lo_driver, bias, two tia and the lines between them |
| eritia | spice/eritia.spice | eritia_rx and the vm with its lines |
| vm_ctrl | rtl/vm_ctrl.sv | eleven-bit shift register, group decoder and output register (logic) |

## Ports of eritia

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| RFP, RFN | input | RF, DC-coupled to the switches. Their DC level is the TIA input common mode VCMI, so the source must be AC-coupled |
| XP, XN | input | reference of the transmitter for the cancel mode, DC-coupled to the vm's resistors, so the source must be AC-coupled |
| CK0, CK1, CK2, CK3 | input | four-phase 25 % clock. CK0 drives I+, CK1 (a quarter period later) Q+, CK2 I-, CK3 Q- |
| IREF | input | 10 uA into a diode-connected NMOS |
| SEL[19:0], VMEN | input | from vm_ctrl. SEL[4g+p] high gives group g the phase p, and VMEN starts the vm's LO lines |
| OUTIP, OUTIN, OUTQP, OUTQN | output | baseband, common mode at VOCM |
| VOCM | output | output common-mode reference (VDD/2), for test only |

With this phase order a tone above the LO puts Q 90 degrees ahead of I, so the wanted tone lies at -5 MHz in I + jQ and its image at +5 MHz.

The tia cell brings out the OTA's input-pair gates (GP, GN) and Gff's outputs (FFP, FFN) apart from the virtual grounds (VGP, VGN), and the CMFB output (CMO) apart from the control input it steers (CMI). Every user joins them. Only the tia_loop bench keeps them apart, to inject in series with the gates and at the CMFB control node, and to read Gff's current through 0 V probes, which an extracted ota keeps.

## Cancel mode

The vm is a sliced copy of the mixer. Each of its 31 unit slices joins the reference XP/XN through its own Rv (res_high_po, 32 kOhm) per side and eight switches into the four baseband paths. A slice whose gates are turned by phase p (0, 90, 180 or 270 degrees) adds the unit vector j^p to I + jQ. The slices form five binary groups of 16, 8, 4, 2 and 1, and every slice of a group takes the group's phase from one selector (vm_sel), which gives gate net m the line VL((m - p) mod 4). The sum a + jb has |a| + |b| <= 31 and a + b odd, 1024 points on a 32 by 32 grid turned by 45 degrees, and the groups reach each point exactly once. Every slice conducts in the cancel mode whatever the code, so the vm's load on the virtual grounds does not change with the code. In the receive mode VMEN is low, vm_lo holds the four VL lines low and every gate net is held low, so the vm is a small capacitance on each baseband node.

A group's switches are simulated as one device of the group's width at each position, and its resistors stay separate instances, because copies made with m share one mismatch draw. The selectors pass the LO through lvt PMOS alone, so a gate net falls to the PMOS threshold (0.4 to 0.6 V), which leaves its switches off with their sources at VCMI. The vm holds 214 MOS and 62 resistors.

vm_ctrl (rtl/vm_ctrl.sv) shifts eleven bits in on rising SCK, most significant first, and loads them into its output register at a rising SLD, so every group changes at once. RSTN (active low, asynchronous) clears every register, which leaves the vm off.

| bits | meaning |
|---|---|
| 10 | VMEN |
| 9 to 5 | U[4:0] |
| 4 to 0 | V[4:0] |

The code's vector is a + jb with a = U + V - 31 and b = U - V. Group g (weight 2^g) takes its phase from bit g of U and bit g of V.

| U[g], V[g] | phase | group's vector | select high |
|---|---|---|---|
| 1, 1 | 0 | +2^g | SEL[4g] |
| 1, 0 | 1 | +j 2^g | SEL[4g+1] |
| 0, 0 | 2 | -2^g | SEL[4g+2] |
| 0, 1 | 3 | -j 2^g | SEL[4g+3] |

With VMEN low every select is low.

The figures below come from the run named in Results (the drawn cells extracted, the vm schematic).

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cancellation of a tone at the centre of the cell at 18 + 8j units (vm_cancel.cancel_db) | 24 dB or more | 25.96 | 26.49 | 25.77 |
| the same tone where the placement put it (vm_cancel.landed_db) | | 24.96 | 23.89 | 27.60 |
| where it landed, from the cell centre (vm_cancel.placement_units) | | 0.13 | 0.67 | 0.45 |
| the phase-1 axis against the phase-0 axis in the whole circuit (vm_cancel.axis_ratio_db, axis_turn_deg) | | 1.27 dB, +2.5 deg | 1.75 dB, -0.6 deg | 0.83 dB, +3.9 deg |
| whole-circuit power in the cancel mode (vm_cancel.power_mw) | 40 mW or less at tt | 34.26 | 29.68 | 39.09 |
| group error (vm_block.group_error_units) | 0.5 unit or less | 0.049 | 0.087 | 0.044 |
| the code's own error as a cancellation (vm_cancel.floor_db) | | 48.4 | 42.4 | 49.9 |
| the vm's image into held nodes (vm_block.image_dbc) | | -99.4 | -93.5 | -101.6 |
| angle from the phase-0 to the phase-1 unit vector (vm_block.unit_angle_deg) | | 90.00 | 90.00 | 90.00 |
| grid's worst cell from the held-node groups (vm_block.worst_cell_db) | | 25.37 | 24.86 | 25.44 |

An ideal vm cancels this cell by 25.9 dB, because the nearest code lies one unit from a centre 19.70 units out. In the whole circuit a group at phase 0 or 2 drives the path that the mixer is joining to the RF port, and a group at phase 1 or 3 a path that it leaves open, so the grid's two axes take their own factors, here 0.83 to 1.75 dB apart. On the design before Ch fell from 1.9 to 1.15 pF, a scratch copy at tt with the RF source at 5 kOhm per side instead of 50 Ohm read them 0.60 dB apart, against 1.07 dB at 50 Ohm, so the path back to the RF source takes about half of the difference (doc/design_notes.md). vm_cancel therefore measures both axes at its corner and takes the cancellation at the true centre of the cell that they draw with vm_block's groups. The bench places its tone from held-node blocks and one factor found at tt, so the tone lands 0.13 to 0.67 units off the centre, and the cancellation where it landed is printed beside (landed_db). On that earlier design, a second run at ff_hot with the tone placed at the centre that the first run worked out landed 0.036 units off and was cancelled by 25.78 dB, against 25.79 dB by superposition. The windows are read by a fit at the tone over 30 ns, which is too coarse for the vm's image in the whole circuit, so that image is not printed. The cancel mode takes 3.56 mW more than the receive mode at tt. vm_ctrl_bench reads no failure over its 2048 loads and reset checks.

`make vm-mismatch` at commit 5991334 (doc/sweeps/vm_mismatch.txt) ran vm_block at tt under 30 mismatch samples. The grid's worst cell read 25.07 to 25.46 dB, 25.03 dB at 3 sigma against the 23 dB design target, the group error 0.039 to 0.068 units, and the unit vectors' angle 89.96 to 90.04 degrees. The vm's image into held nodes rose to -61 to -41.6 dBc, because the four paths' resistors and switches no longer match. That figure comes from the held-node groups, not from the whole circuit, and the model does not carry it yet (vm_model in signoff/pending).

The vm's 174 selector and vm_lo MOS cost every whole-circuit time point about as much as the rest of the circuit, although they are static in the receive mode: on the host where the CI time was cut, 40 ns of the receiver took 67.5 s with the vm, 31.4 s with only its switches and resistors and 63.2 s with only its selectors and vm_lo (doc/design_notes.md, CI time).

## Benches

| bench | what it runs | figures |
|---|---|---|
| receiver (command) | whole circuit in the receive mode with the vm in place, 905 MHz tone from a 100 Ohm source, 0.25 us transient with the last 100 ns measured by a least-squares fit at the known frequencies (the tone, its second harmonic, and the LO's first four harmonics with their sidebands) on absolute time. The clock starts in phase 0, so the operating point already holds the RF coupling at VCMI. Then the model's block simulations and its gain at 5 MHz in Icarus. In the mixer's configuration (`--chain`) the receive path alone (eritia_rx, no vm), 0.2 us, and no model | gain_db, irr_db, power_mw, duty_min_pct, overlap_ps, width_diff_ps, skew_ps, model_gain_db, model_gain_error_db; gain_db alone for the chain, whose image rejection has not settled in its 0.2 us |
| model (command) | block simulations (below), then the real-number model in Icarus and Verilator on two-tone records at 21 levels 0.5 dB apart, at 120 and 500 Ohm per side | sndr_opt_db and its split, the 500 Ohm figures, the thesis formula, the fitted parameters and their fit errors |
| tia_ac | operating point, then AC transimpedance at 500 and 120 Ohm per side from a source at VCMI with no coupling capacitor, then a 4 MHz tone at 120 Ohm whose peak is that of two tones at the optimum level, with the 3 sigma offset, shown again at its trough | bw_mhz, bw_120_mhz, vds_margin_v (the worse of vds_margin_rest_v and vds_margin_peak_v) |
| tia_loop | double injection in series with the gates and at the CMFB control node, at 500 Ohm, 120 Ohm and open input, with eritia's LO drivers and mixer (LO stopped) and the vm (off) on TIA I's virtual grounds (benches/loop_load.inc) | dm_pm_deg, cm_pm_deg, margins per case, gff_y10_ms |
| tia_noise | .noise from 0.1 to 10 MHz at 500 and 120 Ohm per side | vn_uv, vn_120_uv |
| tia_im3 | tones at 3 and 5 MHz from a source that follows VCMI with no coupling capacitor, 4 us settling, 1 us coherent window, each level run again 6 dB lower: 250 mV per tone at 500 Ohm (benches/tia_im3.inc, cases 0 and 1) | im3_dbc, im3_slope_db, tone_mv |
| tia_im3_120 | the same deck body at 120 Ohm: 250 mV per tone, and with the 3 sigma offset current 300 mV and the optimum level (popt, 0.53 V per tone) | im3_120_dbc, im3_120_300_dbc, im3_120_opt_dbc, even_120_opt_dbc, their slopes, out_min_120_opt_v, out_max_120_opt_v |
| startup | supply ramp of 1 us with the LO stopped, 6 us run | settle_us |
| tia_offset | operating point under 30 mismatch samples, inputs joined by 240 Ohm | offset_mv, signed |
| lo_match | the four LO drivers into the mixer's gates, 3 LO periods to settle and 4 measured, 30 mismatch samples | irr_db that the conduction windows allow, width_diff_ps, skew_ps, duty_min_pct, overlap_ps, rise_ps, fall_ps, lo_power_mw |
| vm_block | the vm and vm_lo from the reference's 100 Ohm source at LO + 45 MHz into baseband nodes held at VCMI by 10 Ohm and 2 pF, every group at each of the four phases in turn (four transients of 27 ns, the last 22 ns measured). Each group's current comes from its switches' currents, which must add up to the held nodes' current within 2 % | group_error_units, unit_angle_deg, image_dbc, worst_cell_db (the ring of cells at 90 % of the inscribed radius, from the measured group vectors) |
| vm_cancel (command) | vm_ctrl's RTL in Icarus gives the selects for the code nearest a cell centre at 18 + 8j units (19.7 units, 90 % of the inscribed radius), for its complement and for the code turned a quarter. vm_block and a held-node mixer block give the vm's unit vector against the RF path's gain, which places a self-interference tone at 905 MHz near the centre. Then the whole circuit runs in the cancel mode through the three codes in one 0.28 us transient, each read over 30 ns by a fit at the tone (30 ns to settle from time zero, 80 ns after each step). The complement turns every group by 180 degrees, so the pair splits the output into the self-interference and the code's vector, and the quarter turn gives the grid's other axis. Each axis's factor against vm_block's groups draws the whole circuit's cell, and cancel_db is the cancellation of a tone at its centre by the code's measured vector | cancel_db, landed_db (the tone where it landed), placement_units, axis_ratio_db and axis_turn_deg (the phase-1 axis against the phase-0 axis), power_mw, floor_db (the code's own error, from the held-node groups) |
| vm_ctrl_bench (command, no corners) | rtl/vm_ctrl_tb.sv in Icarus: every code (U and V from 0 to 31, VMEN both ways) against the vector summed back from SEL, one select a group, outputs steady while bits shift, and RSTN at time 0, between clock edges and mid-word with every output checked for X and Z | failures |

Every output carries 2 pF per side and 10 kOhm differential. The measurement scripts in measure/ read the data that the decks write, and tests/ holds their tests. The planted faults stand in tests/faults/. Group 2's selector with the selects of phases 1 and 3 crossed (vm_group_rotation.patch) must fail vm_block's group row, and vm_ctrl's decoder with phases 1 and 3 swapped (vm_ctrl_decoder.patch) must fail vm_ctrl_bench (logic_bench). Gff's outputs wired straight (gff_uncrossed.patch, in the schematic, which the layout follows) must fail the differential phase margin of signoff/ota.toml, with the ota extracted again from the patched netlist. The first-stage tail drawn at a tenth of its width (tail_tenth.patch) must fail the optimum SNDR, but with the outputs at VDD/2 the starved OTA no longer fits the model's two-pole transimpedance, the model bench gives no figure, and signoff cannot count the fault as caught. It stands in signoff/pending with the other slips tried. A drain of the input pair cut off in the layout script (pair_drain_cut.patch) must fail LVS.

## Model

The model is real-number SystemVerilog in model/, one module a file, and runs in Icarus Verilog and Verilator. It works on baseband samples at 102.4 MHz.

| module | what it holds | parameters, from |
|---|---|---|
| mixer | baseband current into the TIA per volt of RF EMF | conversion, from benches/model/mixer.sp: the LO drivers and mixer with each baseband node loaded by the TIA's input impedance (its admittance at the LO, and its resistance and inductance at 5 MHz, both from tia_small.sp) |
| tia | zt / (1 + s / (w0 q) + s^2 / w0^2), bilinear and exact at 5 MHz, then a piecewise-cubic characteristic about the offset point | the transimpedance for a current into the virtual ground, fitted from 0.1 to 20 MHz (tia_small.sp); the characteristic from the two-tone TIA at 13 levels from 75 to 710 mV per tone with the 3 sigma offset applied (tia_steps.sp), as x + a2 x^2 + a3 x^3 with up to three cubic knots a side, started from a least-squares fit of the stepped records against their linear output and then fitted to the odd- and even-order product power at every level |
| noise | input-referred current, white with a flicker shelf (s + wz) / (s + wp), from a seeded xorshift generator and a Box-Muller transform | fitted to the .noise density from 0.1 to 10 MHz over the fitted transimpedance, then scaled to its integrated total (tia_small.sp) |
| receiver | mixer, noise and tia joined | |
| bench | two tones (or one), stepped level, one record a run | plusargs |

The model bench (measure/model.py) runs those three decks at the corner, fits the parameters, and runs every level in both simulators. It fails when the records of the two simulators differ by more than 1 nV, when the transimpedance misfits by more than 0.5 dB from 0.1 to 10 MHz, when the noise shape or the characteristic misfits by more than 3 dB at 120 Ohm, when the third-order products at the lowest levels move outside 1.5 to 2.5 dB per dB of tone against the tones, or when the best level lies at an edge of the sweep or past the highest stepped level. Its figures are listed in doc/datasheet.md.

Each stepped record holds two periods of the tones (4 to 6 us). Its harmonics are fitted together with a cubic in time, which takes the slow settling tail that an FFT of one period would leak into the 1 MHz product. A knot is added on each side, up to three, until the products are met within 0.5 dB. Beyond the widest linear output of the steps the characteristic continues along its tangent, and past a point where it stops rising it is held flat. The split of the optimum's distortion takes IM3 and the even-order products from the cubic part alone, and clipping as what the whole characteristic adds.

The characteristic reaches both simulators as a file named by +characteristic, which holds a count of pieces (1 to 16) and then one piece a line:

| column | meaning |
|---|---|
| start | linear output where the piece begins (V) |
| c0 to c3 | y = offset + c0 + c1 u + c2 u^2 + c3 u^3, with u the linear output less the start |

Each linear output takes the last piece whose start lies at or below it, and below every start the first piece, which is the linear extension to the left. A missing, short or unordered file stops both simulators.
