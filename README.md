# eritia

eritia is the baseband of a mixer-first auxiliary receiver for a SKY130 full-duplex transceiver. A 4-path 25 % passive mixer of nfet_01v8 switches, driven by inverter-chain LO drivers, commutates a differential RF input at 0.9 GHz into the virtual grounds of two differential transimpedance amplifiers (I and Q). Each TIA closes a three-stage OTA with Rf = 2.5 kOhm (res_high_po) and Cf (cap_mim_m3_1). The OTA is stabilised by a feed-forward transconductor Gff that senses the first-stage output and returns its current through series capacitors into the virtual ground, where Cs sits, with crossed wires so that this local loop is negative for the differential mode. A continuous-time CMFB steers the output stage, and every current is mirrored from a 10 uA bench reference. The receiver feeds a digital canceller that copies the transmitter's own noise and distortion, so in-band linearity and bandwidth matter more than noise figure.

```
              CK0..CK3 (bench, 25 %, 0.9 GHz)
                 |
            lo_driver x4 ---- LO0..LO3 ----+
                                           v
  RFP ----+                    +---- BBIP/BBIN --- tia (I) --- OUTIP/OUTIN
          |---- mixer (8 nfet) |
  RFN ----+                    +---- BBQP/BBQN --- tia (Q) --- OUTQP/OUTQN
                                                    ^
  IREF (10 uA) ---- bias ---- bias lines, VCM ------+
```

eritia has no synthesised logic. Every block is a hand-written SPICE subcircuit on the kit's devices.

## Results

All figures below come from one `signoff run signoff/eritia.toml` on the schematic netlists (no block is drawn yet), at tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high) and ff_hot (ff, 1.9 V, 85 C, res and cap low). Noise figures are .noise estimates on one TIA, because .noise cannot see noise that the mixer folds down. The worst corner is given where a row holds at every corner.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| conversion gain (receiver.gain_db) | 22 to 32 dB | 24.1 | 24.6 | 23.0 | schematic |
| image rejection (receiver.irr_db) | 30 dB or more | 64.0 | 59.7 | 67.8 | schematic |
| total power (receiver.power_mw) | 40 mW or less at tt | 27.7 | 24.0 | 31.9 | schematic |
| IM3 at 500 Ohm (tia_im3.im3_dbc) | -50 dBc or less | -62.9 | -62.7 | -63.2 | schematic |
| DM phase margin (tia_loop.dm_pm_deg) | 55 deg or more | 69.7 | 58.6 | 56.2 | schematic |
| CM phase margin (tia_loop.cm_pm_deg) | 50 deg or more | 61.9 | 57.7 | 65.9 | schematic |
| -3 dB bandwidth (tia_ac.bw_mhz) | 9 to 16 MHz | 11.71 | 9.42 | 15.21 | schematic |
| output noise 0.1 to 10 MHz (tia_noise.vn_uv) | 150 uV or less at tt | 119.6 | 106.1 | 126.4 | schematic, .noise estimate |
| start-up (startup.settle_us) | 2 us or less | 0.02 | 0.07 | 0.09 | schematic |
| output offset, 3 sigma of 30 samples (tia_offset.offset_mv) | 20 mV (stretch) | 104.6 | | | schematic, missed |
| optimum SNDR (model.sndr_opt_db) | 58 dB or more | | | | model not built |
| model gain error (receiver.model_gain_error_db) | 1 dB or less | | | | model not built |

The noise row binds at tt only. At the other corners the figure is held to the 125 uV design target as a stretch row, which ff_hot misses by 1.4 uV.

Design figures from the same run:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| switch conduction at VCM + Vth, lowest phase (receiver.duty_min_pct) | 24.4 % | 25.2 % | 24.1 % |
| I/Q overlap at VCM + Vth (receiver.overlap_ps) | 0 ps | 2.0 ps | 0 ps |
| VCM (receiver.vcm_v) | 0.500 V | 0.472 V | 0.528 V |
| DM phase margin at 500 / 120 Ohm / open | 74.4 / 69.7 / 60.8 deg | 58.6 / 90.6 / 49.6 deg | 56.2 / 61.6 / 55.4 deg |
| DM loop gain at 7 MHz, 500 Ohm (tia_loop.dm_t7_db) | 37.6 dB | 39.7 dB | 35.1 dB |
| peak CM return ratio at the virtual ground (tia_loop.cm_peak_db) | -23.1 dB | -19.4 dB | -25.3 dB |
| CMFB loop gain at 1 kHz (tia_loop.cmfb_dc_db) | 34.9 dB | 37.6 dB | 32.5 dB |
| Gff admittance at 10 MHz (tia_loop.gff_y10_ms) | 0.18 mS | 0.36 mS | 0.19 mS |
| worst VDS - VDSAT in the ota (tia_ac.vds_margin_v) | 0.21 V (Gff tail) | 0.15 V (CMFB tail) | 0.09 V (Gff bias diode) |
| bandwidth at 120 Ohm (tia_ac.bw_120_mhz) | 10.7 MHz | 8.7 MHz | 13.7 MHz |
| IM3 at 120 Ohm (tia_im3.im3_120_dbc) | -51.6 dBc | -51.4 dBc | -51.8 dBc |
| noise at 120 Ohm (tia_noise.vn_120_uv) | 310 uV | | |

Every figure not yet met, and every part of the specification not yet built, is listed in signoff/pending. The design's failures and their fixes are kept in doc/design_notes.md, and the review of the plan in doc/design_review.rst.

## Set-up

The two commands below do all the set-up on a fresh machine with ngspice, the SKY130 kit under $PDK_ROOT (sky130A) and the sign-off command `signoff` on the PATH. They make a Python virtual environment in .venv with numpy, scipy and pytest.

```
make          # the whole receiver at tt, with its figures printed
make test     # measurement tests, then signoff run on each configuration in signoff/
```

`make bench BENCH=tia_loop CORNER=ss_cold` runs one bench at one corner. CI runs `.ci/run`, which checks the tools and runs `make test`.

`signoff` is a tool the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, which means that everything that failed is on signoff/pending.

## Cells

| cell | file | contents |
|---|---|---|
| mixer | spice/mixer.spice | 8 nfet_01v8 switches of 150 um / 0.15 um. Phase k connects RFP to path k and RFN to path k+2 |
| lo_driver | spice/lo_driver.spice | four-inverter chain from one bench phase to the two switch gates of that phase |
| ota | spice/ota.spice | lvt PMOS input stage, NMOS second stage, class-AB output, Gff with its three high-pass orders, CMFB |
| bias | spice/bias.spice | mirrors of the 10 uA reference to 20 uA lines for each OTA, and VCM as 5/18 of VDD |
| tia | spice/tia.spice | ota with Rf, Cf, Cs with Rz, and Ch per side |
| eritia | spice/eritia.spice | mixer, four lo_driver, bias, two tia |

## Ports of eritia

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| RFP, RFN | input | RF, DC-coupled to the switches. Their DC level is the TIA input common mode, so the source must be AC-coupled |
| CK0, CK1, CK2, CK3 | input | four-phase 25 % clock. CK0 drives I+, CK1 (a quarter period later) Q+, CK2 I-, CK3 Q- |
| IREF | input | 10 uA into a diode-connected NMOS |
| OUTIP, OUTIN, OUTQP, OUTQN | output | baseband, common mode at VCM |
| VCM | output | common-mode reference, for test only |

With this phase order a tone above the LO puts Q 90 degrees ahead of I, so the wanted tone lies at -5 MHz in I + jQ and its image at +5 MHz.

The tia cell brings out the OTA's input-pair gates (GP, GN) apart from the virtual grounds (VGP, VGN), and the CMFB output (CMO) apart from the control input it steers (CMI). Every user joins each pair, and only the tia_loop bench keeps them apart to inject in series with the gates and at the CMFB control node.

## Benches

| bench | what it runs | figures |
|---|---|---|
| receiver | whole circuit, 0.6 us transient with the last 0.2 us measured, 905 MHz tone from a 100 Ohm source | gain_db, irr_db, power_mw, duty_min_pct, overlap_ps, width_diff_ps, skew_ps |
| tia_ac | operating point, then AC transimpedance at 500 and 120 Ohm per side | bw_mhz, bw_120_mhz, vds_margin_v |
| tia_loop | double injection in series with the gates and at the CMFB control node, at 500 Ohm, 120 Ohm and open input | dm_pm_deg, cm_pm_deg, margins per case, gff_y10_ms |
| tia_noise | .noise from 0.1 to 10 MHz at 500 and 120 Ohm per side | vn_uv, vn_120_uv |
| tia_im3 | tones at 3 and 5 MHz scaled to 250 mV each at the output, 2 us settling, 1 us coherent window | im3_dbc, im3_120_dbc |
| startup | supply ramp of 1 us with the LO stopped, 6 us run | settle_us |
| tia_offset | operating point under 30 mismatch samples, inputs joined by 240 Ohm | offset_mv |

Every output carries 2 pF per side and 10 kOhm differential. The measurement scripts in measure/ read the data that the decks write, and tests/ holds their tests. A planted fault in tests/faults/ (Gff's outputs wired straight) must fail the differential phase margin.
