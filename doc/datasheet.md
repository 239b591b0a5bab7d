# eritia datasheet

eritia is the baseband of a mixer-first auxiliary receiver for a SKY130 full-duplex transceiver. A 4-path 25 % passive mixer converts a differential RF input at 0.9 GHz into the virtual grounds of two differential transimpedance amplifiers, which deliver the I and Q baseband outputs to the canceller's ADC. Each TIA closes a three-stage OTA, stabilised by a feed-forward transconductor at the virtual ground, through Rf = 2.5 kOhm and Cf. The block is meant to copy the transmitter's own noise and distortion, so its key figure is the optimum SNDR in a 10 MHz band.

```
              CK0..CK3 (25 %, 0.9 GHz)
                 |
            lo_driver x4 ---- LO0..LO3 ----+
                                           v
  RFP ----+                    +---- BBIP/BBIN --- tia (I) --- OUTIP/OUTIN
          |---- mixer (8 nfet) |
  RFN ----+                    +---- BBQP/BBQN --- tia (Q) --- OUTQP/OUTQN
                                                    ^
  IREF (10 uA) ---- bias ---- bias lines, VCM ------+
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| RFP, RFN | input | RF, DC-coupled to the switches. Their DC level is the TIA input common mode, so the source must be AC-coupled |
| CK0, CK1, CK2, CK3 | input | four-phase 25 % clock at the LO frequency. CK0 drives I+, CK1 (a quarter period later) Q+, CK2 I-, CK3 Q- |
| IREF | input | 10 uA into a diode-connected NMOS |
| OUTIP, OUTIN, OUTQP, OUTQN | output | differential baseband, common mode at VCM |
| VCM | output | common-mode reference, for test only |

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

Every figure comes from `signoff run signoff/eritia.toml` (`make signoff`) at commit ac62a19 unless the table names another run. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low). Min and max are over these three corners, and typ is tt. The source column says what was simulated. Extracted means the ota's Magic extraction (capacitance only) with the mixer, LO drivers and bias as schematics. Model means the real-number model, whose parameters come from block simulations of the same netlists at the same corner.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| conversion gain | I channel, output over source EMF, RF 5 MHz above the LO | 23.10 | 24.01 | 24.28 | dB | extracted |
| image rejection | I + jQ, wanted against image | 92.9 | 94.1 | 95.3 | dB | extracted |
| total power | LO running | 23.67 | 26.89 | 30.33 | mW | extracted |
| -3 dB bandwidth | TIA, 500 Ohm per side | 9.46 | 11.79 | 15.33 | MHz | extracted |
| -3 dB bandwidth | TIA, 120 Ohm per side | 8.75 | 10.78 | 13.81 | MHz | extracted |
| output noise, 0.1 to 10 MHz | TIA, 500 Ohm per side, .noise estimate | 87.9 | 96.5 | 100.7 | uV rms | extracted |
| output noise, 0.1 to 10 MHz | TIA, 500 Ohm per side, .noise estimate, run with --schematic at commit 073d4ea | 87.4 | 96.0 | 100.3 | uV rms | schematic |
| output noise, 0.1 to 10 MHz | TIA, 120 Ohm per side, .noise estimate | 193.8 | 223.4 | 245.4 | uV rms | extracted |
| IM3 | TIA, 500 Ohm per side, 3 and 5 MHz, 250 mV per tone | -86.0 | -83.7 | -82.3 | dBc | extracted |
| IM3 | TIA, 120 Ohm per side, 300 mV per tone, 3 sigma offset applied | -71.2 | -69.3 | -68.2 | dBc | extracted |
| optimum SNDR in 10 MHz | 120 Ohm per side (the running drive), two tones | 59.9 | 60.5 | 61.8 | dB | model |
| optimum SNDR in 10 MHz | 500 Ohm per side, two tones, design figure | 68.2 | 68.4 | 69.3 | dB | model |
| model gain against the transistors | magnitude of the difference | 0.15 | 0.17 | 0.19 | dB | model, extracted |
| DM phase margin | worse of 500 and 120 Ohm per side | 63.9 | 77.2 | 77.2 | deg | extracted |
| CM phase margin | lowest loop, 500 Ohm, 120 Ohm and open input | 73.3 | 74.6 | 74.6 | deg | extracted |
| start-up | after a 1 us supply ramp, LO stopped | 0.21 | 0.21 | 0.37 | us | extracted |
| output offset, untrimmed | 3 sigma of 30 mismatch samples at tt, inputs joined by 240 Ohm | -76.6 | | 64.4 | mV | extracted |
| switch conduction at VCM + Vth | lowest phase | 24.57 | 24.75 | 24.78 | % | extracted |
| VCM | | 0.472 | 0.500 | 0.528 | V | extracted |

Every noise figure is a .noise estimate on one TIA, because .noise cannot see noise that the mixer folds down. The offset is reported untrimmed, and eritia has no trim. The ota alone (`signoff run signoff/ota.toml` at the same commit) passes DRC and LVS and covers 98,390 um2.

At the supply and temperature ends of each locked corner (12 crossings, same run), the DM phase margin is 60.4 deg or more, the CM phase margin 72.5 deg or more, start-up 0.43 us or less, and IM3 at 500 Ohm -74.5 dBc or less. Other pairings of process, supply, temperature and passives are recorded in doc/sweeps/ and discussed in doc/crossed_corners.md.

## SNDR budget

The optimum SNDR is the highest S/(N+D) over input level on the model's two-tone record (3 and 5 MHz at the TIA output, 320 us at 102.4 MHz), with both tones as signal, noise integrated from 0.1 to 10 MHz and every in-band product counted as distortion. The TIA's distortion is taken with the 3 sigma output offset (95 mV differential) applied. At the optimum the model is run again without noise, once as it is and once with only its second- and third-order terms, which splits the distortion into the odd-order (IM3) and even-order products of those terms and the rest, which is clipping. All figures are dB against the two tones' total power.

| drive and corner | output per tone at the optimum | S/(N+D) | noise | IM3 | even order | clipping | (2/3)(IIP3 - N) |
|---|---|---|---|---|---|---|---|
| 120 Ohm, tt | 284 mV | 60.5 | -62.3 | -76.0 | -73.2 | -66.5 | 64.9 |
| 120 Ohm, ss_cold | 277 mV | 61.8 | -63.5 | -78.5 | -75.1 | -67.7 | 66.5 |
| 120 Ohm, ff_hot | 279 mV | 59.9 | -61.2 | -75.3 | -73.4 | -67.0 | 64.0 |
| 500 Ohm, tt | 299 mV | 68.4 | -70.2 | -84.2 | -81.9 | -74.3 | 72.9 |
| 500 Ohm, ss_cold | 296 mV | 69.3 | -71.0 | -86.4 | -83.8 | -75.0 | 74.2 |
| 500 Ohm, ff_hot | 294 mV | 68.2 | -69.5 | -83.8 | -82.7 | -75.2 | 72.3 |

At 120 Ohm per side, the drive that the running mixer presents, the SNDR is set by noise first and by clipping second. Clipping here is the growth of the products of fourth and higher order as one output nears the edge of the output NMOS's saturation, and it matches the second- and third-order products from 186 mV per tone at tt (168 mV at ss_cold, 192 mV at ff_hot). The thesis formula takes only the cubic term and the noise, and it reads 4 to 5 dB above the measured optimum. The 500 Ohm figures are design figures, printed by the model bench and not judged. The design target of 60 dB at every locked corner is missed by 0.1 dB at ff_hot.

## Typical curves

Transimpedance over the locked corners at 120 and 500 Ohm per side (model bench's block simulation, extracted ota):

![transimpedance](plots/transimpedance.png)

Differential loop gain and phase at 120 and 500 Ohm per side (tia_loop, extracted ota):

![loop gain](plots/loop.png)

Products against level, measured on the TIA with the 3 sigma offset (points, extracted ota) and the model's fitted characteristic (lines), and S/(N+D) against level from the model:

![level](plots/level.png)

Output noise density, .noise estimate (model bench's block simulation, extracted ota):

![noise](plots/noise.png)

The curves are written by `make plots` (doc/plot.py, generated and committed with its generator). The committed pictures were drawn from the run folders of the `make signoff` run named above.

## Model

The real-number SystemVerilog model (model/) is a mixer conversion factor, a two-pole transimpedance, an input-referred noise current with a flicker shelf, and a piecewise-cubic characteristic about the offset point, taken from the stepped two-tone TIA and held where it stops rising. Its parameters are fitted at each corner to block simulations of the same netlists (benches/model/). It runs in Icarus Verilog and in Verilator, whose records differ by at most 1.0 pV against a 1 nV tolerance. Its third-order products at 250 mV per tone read 0.7 to 1.1 dB above the stepped TIA simulation, and its in-band noise reads 0.9 % under the .noise total.

A whole-chain two-tone transient at tt (RF tones at LO + 3 and LO + 5 MHz, 250 and 255 mV per tone on I, a 1 us window after 1 us of settling) was run once by `make chain` at commit e9237af (doc/sweeps/chain.txt, 1201 s of CPU on one core). Its larger third-order product is -78.2 dBc, against -75.0 dBc for the TIA alone at 120 Ohm per side and 250 mV per tone (tia_im3.im3_120_dbc at tt), and its cubic coefficient is 0.0024 per V^2 in magnitude, the model's own at tt. The mixer adds no distortion that the TIA benches miss, so the model keeps the TIA's coefficients. The chain ran at one level only, so its third-order slope was not shown.
