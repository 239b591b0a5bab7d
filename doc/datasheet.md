# eritia datasheet

eritia is the baseband of a mixer-first auxiliary receiver for a SKY130 full-duplex transceiver. A 4-path 25 % passive mixer converts a differential RF input at 0.9 GHz into the virtual grounds of two differential transimpedance amplifiers, which deliver the I and Q baseband outputs to the canceller's ADC. Each TIA closes a three-stage OTA, stabilised by a feed-forward transconductor at the virtual ground, through Rf = 2.5 kOhm and Cf. The outputs sit at VOCM = VDD/2, and level-shift resistors from the virtual grounds to VSS hold the inputs at 5/9 of it. The block is meant to copy the transmitter's own noise and distortion, so its key figure is the optimum SNDR in a 10 MHz band.

```
              CK0..CK3 (25 %, 0.9 GHz)
                 |
            lo_driver x4 ---- LO0..LO3 ----+
                                           v
  RFP ----+                    +---- BBIP/BBIN --- tia (I) --- OUTIP/OUTIN
          |---- mixer (8 nfet) |
  RFN ----+                    +---- BBQP/BBQN --- tia (Q) --- OUTQP/OUTQN
                                                    ^
  IREF (10 uA) ---- bias ---- bias lines, VOCM -----+
```

In the cancel mode a vector modulator, a sliced copy of the mixer with 31 slices in five binary groups, downconverts a reference of the transmitter (XP, XN) into the same virtual grounds with a complex weight set by vm_ctrl's code, so that the TIAs see the input less its linear part. README.md gives its code table.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| RFP, RFN | input | RF, DC-coupled to the switches. Their DC level is the TIA input common mode VCMI, so the source must be AC-coupled |
| XP, XN | input | reference of the transmitter for the cancel mode, DC-coupled to the vector modulator's resistors, so the source must be AC-coupled |
| CK0, CK1, CK2, CK3 | input | four-phase 25 % clock at the LO frequency. CK0 drives I+, CK1 (a quarter period later) Q+, CK2 I-, CK3 Q- |
| IREF | input | 10 uA into a diode-connected NMOS |
| SEL[19:0], VMEN | input | from vm_ctrl: SEL[4g+p] high gives group g the phase p, VMEN starts the vector modulator's LO lines. All low in the receive mode |
| OUTIP, OUTIN, OUTQP, OUTQN | output | differential baseband, common mode at VOCM |
| VOCM | output | output common-mode reference (VDD/2), for test only |

A tone above the LO puts Q 90 degrees ahead of I, so the wanted tone lies at negative frequency in I + jQ.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| LO | 0.9 GHz, four phases of 25 % at half swing, 50 ps edges through 50 Ohm |
| RF source | 100 Ohm differential, AC-coupled through 100 pF per side |
| bias | 10 uA into IREF |
| load | 2 pF per output to VSS and 10 kOhm differential |

## Electrical characteristics

Every figure comes from one clean-clone CI run (`.ci/run`) at commit 2e89eb6, the run that README.md's results name, unless the table names another. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low). Min and max are over these three corners, and typ is tt. The source column says what was simulated. Extracted means the Magic extractions (capacitance only) of the four drawn cells (mixer, LO driver, ota and bias), with the TIA's passives from spice/tia.spice, the vector modulator's schematic and the floorplan's wire loads between the cells. Model means the real-number model, whose parameters come from block simulations of the same netlists at the same corner.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| conversion gain | I channel, output over source EMF, RF 5 MHz above the LO | 23.27 | 24.20 | 24.53 | dB | extracted |
| image rejection | I + jQ, wanted against image, over 100 ns | 70.7 | 82.2 | 82.2 | dB | extracted |
| total power | LO running | 27.05 | 30.70 | 34.59 | mW | extracted |
| -3 dB bandwidth | TIA, 500 Ohm per side | 9.47 | 11.86 | 15.51 | MHz | extracted |
| -3 dB bandwidth | TIA, 120 Ohm per side | 9.43 | 11.83 | 15.50 | MHz | extracted |
| output noise, 0.1 to 10 MHz | TIA, 500 Ohm per side, .noise estimate | 88.7 | 95.7 | 97.7 | uV rms | extracted |
| output noise, 0.1 to 10 MHz | TIA, 500 Ohm per side, .noise estimate, `signoff sim signoff/eritia.toml tia_noise --schematic` at commit 2e89eb6 | 88.1 | 95.1 | 97.1 | uV rms | schematic |
| output noise, 0.1 to 10 MHz | TIA, 120 Ohm per side, .noise estimate | 179.6 | 202.5 | 215.3 | uV rms | extracted |
| IM3 | TIA, 500 Ohm per side, 3 and 5 MHz, 250 mV per tone | -100.8 | -100.7 | -100.7 | dBc | extracted |
| IM3 | TIA, 120 Ohm per side, 0.53 V per tone, 3 sigma offset applied | -77.0 | -76.9 | -76.9 | dBc | extracted |
| even-order products | same case | -84.2 | -82.5 | -81.6 | dBc | extracted |
| optimum SNDR in 10 MHz | 120 Ohm per side (the running drive), two tones | 67.6 | 67.8 | 68.5 | dB | model |
| model gain against the transistors | magnitude of the difference | 0.19 | 0.22 | 0.32 | dB | model, extracted |
| DM phase margin | worst of 500 Ohm, 120 Ohm per side and open input (LO stopped), the mixer and vm on the virtual grounds | 60.9 | 74.6 | 74.6 | deg | extracted |
| CM phase margin | lowest loop, 500 Ohm, 120 Ohm and open input | 56.7 | 56.8 | 57.3 | deg | extracted |
| start-up | after a 1 us supply ramp, LO stopped | 0.22 | 0.22 | 0.35 | us | extracted |
| output offset, untrimmed | 3 sigma of 30 mismatch samples at tt, inputs joined by 240 Ohm | -57.3 | | 56.4 | mV | extracted |
| switch conduction at VCMI + Vth | lowest phase | 24.52 | 24.73 | 24.80 | % | extracted |
| LO drivers' own power | all four, into the mixer's schematic (signoff/lo_driver.toml in the same run) | 10.40 | 12.15 | 14.36 | mW | extracted |
| VOCM | | 0.850 | 0.900 | 0.950 | V | extracted |
| VCMI | | 0.473 | 0.496 | 0.518 | V | extracted |

Every noise figure is a .noise estimate on one TIA, because .noise cannot see noise that the mixer folds down. The offset is reported untrimmed, and eritia has no trim. Each drawn cell's own configuration (signoff/mixer.toml, lo_driver.toml, ota.toml, bias.toml, in the same run) passes DRC and LVS. The cells cover 2,229 um2 (mixer), 491 um2 (each LO driver), 58,204 um2 (ota) and 6,720 um2 (bias).

At the supply and temperature ends of each locked corner (12 crossings, same run), the DM phase margin (open input included) is 56.7 deg or more, the CM phase margin 54.0 deg or more, start-up 0.38 us or less, and IM3 at 500 Ohm -94.3 dBc or less. Other pairings of process, supply, temperature and passives are recorded in doc/sweeps/ and discussed in doc/crossed_corners.md.

## Cancel mode

The figures come from the same run, with the drawn cells extracted and the vector modulator as its schematic. The self-interference is a tone at 905 MHz near the centre of the grid cell at 18 + 8j units (90 % of the grid's inscribed radius), cancelled with the nearest code through a 300 mV reference. The bench measures both axes of the grid in the whole circuit and gives the cancellation of a tone at the true centre of the cell. Min and max are over tt, ss_cold and ff_hot.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| cancellation | tone at the centre of a cell at 90 % of the inscribed radius, whole circuit | 25.77 | 25.96 | 26.49 | dB | schematic vm, extracted cells |
| total power | cancel mode | 29.68 | 34.26 | 39.09 | mW | schematic vm, extracted cells |
| second axis against the first | whole circuit, phase-1 groups against phase-0 groups | 0.83 | 1.27 | 1.75 | dB | schematic vm, extracted cells |
| vector modulator's group error | largest distance of a group's vector from its weight times the unit vector | 0.044 | 0.049 | 0.087 | unit | schematic |
| code error as a cancellation | the cancel code against the held-node unit vector | 42.4 | 48.4 | 49.9 | dB | schematic |
| vector modulator's image | into held nodes | -101.6 | -99.4 | -93.5 | dBc | schematic |

Under 30 mismatch samples at tt (`make vm-mismatch`, commit 5991334) the grid's worst cell, from the held-node groups, reads 25.03 dB at 3 sigma. An ideal vector modulator cancels this cell by 25.9 dB. The vector modulator's image in the whole circuit is not measured, because the cancel bench's 30 ns windows cannot read it.

## SNDR budget

The optimum SNDR is the highest S/(N+D) over input level on the model's two-tone record (3 and 5 MHz at the TIA output, 320 us at 102.4 MHz), with both tones as signal, noise integrated from 0.1 to 10 MHz and every in-band product counted as distortion. The TIA's distortion is taken with the 3 sigma output offset (60 mV differential) applied. At the optimum the model is run again without noise, once as it is and once with only its second- and third-order terms, which splits the distortion into the odd-order (IM3) and even-order products of those terms and the rest, which is clipping. All figures are dB against the two tones' total power.

| drive and corner | output per tone at the optimum | S/(N+D) | noise | IM3 | even order | clipping | (2/3)(IIP3 - N) |
|---|---|---|---|---|---|---|---|
| 120 Ohm, tt | 532 mV | 67.8 | -68.6 | -80.8 | -87.4 | -77.4 | 70.7 |
| 120 Ohm, ss_cold | 529 mV | 68.5 | -69.7 | -81.0 | -86.9 | -76.4 | 71.5 |
| 120 Ohm, ff_hot | 564 mV | 67.6 | -68.5 | -80.0 | -88.6 | -76.5 | 70.4 |
| 500 Ohm, ss_cold | 565 mV | 75.4 | -76.5 | -84.1 | -94.7 | -85.6 | 77.1 |

At 120 Ohm per side, the drive that the running mixer presents, the SNDR is set by noise first and by clipping second, 8 to 9 dB under the noise. Clipping here is what the whole characteristic adds to its cubic part, the growth of the products past the cubic as one output nears the edge of saturation. The thesis formula takes only the cubic term and the noise, and it reads about 3 dB above the measured optimum. At 500 Ohm the fitted characteristic misses the stepped products by 8 to 11 dB, over the 3 dB that the bench allows at 120 Ohm, so the 500 Ohm optimum is printed only where its sweep holds the best level (ss_cold only, at this commit), and it is a design figure in any case. Every locked corner meets the 63 dB design target and the 66 dB stretch row. `make crossed-model` gave 64.3 to 71.8 dB at the 14 crossings of sweeps/crossings.toml at commit 95e73ba, before Ch fell to 1.15 pF (doc/crossed_corners.md).

## Typical curves

Transimpedance over the locked corners at 120 and 500 Ohm per side (model bench's block simulation, extracted ota):

![transimpedance](plots/transimpedance.png)

Differential loop gain and phase at 120 and 500 Ohm per side and with the input open, the mixer and vm on the virtual grounds (tia_loop, extracted cells, vm schematic):

![loop gain](plots/loop.png)

Products against level, measured on the TIA with the 3 sigma offset (points, extracted ota) and the model's fitted characteristic (lines), and S/(N+D) against level from the model (at 500 Ohm only where the model bench holds that optimum, ss_cold at this commit):

![level](plots/level.png)

Output noise density, .noise estimate (model bench's block simulation, extracted ota):

![noise](plots/noise.png)

The curves are written by `make plots` (doc/plot.py, generated and committed with its generator). The committed pictures were drawn by `make plots` at commit cd1e9a3, whose circuits and benches are those of the run named above.

## Model

The real-number SystemVerilog model (model/) is a mixer conversion factor, a two-pole transimpedance, an input-referred noise current with a flicker shelf, and a piecewise-cubic characteristic about the offset point, taken from the stepped two-tone TIA at 13 levels up to 0.71 V per tone and continued along its tangent past them. Its parameters are fitted at each corner to block simulations of the same netlists (benches/model/). It runs in Icarus Verilog and in Verilator, whose records differ by at most 0.002 nV against a 1 nV tolerance. The characteristic meets the stepped products within 0.26 to 0.51 dB at 120 Ohm, and its third-order products at 250 mV per tone read within 0.3 dB of the stepped TIA simulation.

`make chain` (doc/sweeps/chain.txt, commit 694e646, 19,365 s of CPU) runs the whole chain at tt, ss_cold and ff_hot with RF tones at LO + 3 and LO + 5 MHz, at the model's optimum level on I (0.54 V per tone) and 6 dB under it, over two periods of the tones after 1 us with the settling tail fitted out, against the model at the same levels with a characteristic stepped without the offset. At the optimum level the chain's third-order products read -76.7, -74.0 and -75.6 dBc, and the model meets them within 0.6, 2.7 and 2.0 dB. 6 dB under it the chain reads -75.6, -78.3 and -74.8 dBc where the model reads about -93 dBc, so the chain holds a third-order floor near -76 dBc that does not fall with the tones. It is neither a settling tail nor the simulator's tolerance (doc/design_notes.md), its cause is not found, and the comparison stays open in signoff/pending. The floor lies 6 to 9 dB under the noise at the optimum level.
