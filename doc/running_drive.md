# TIA at the running drive

In the receiver each baseband side reaches the 100 Ohm source through two switches for half of every LO period, so each TIA input sees about 120 Ohm per side (114 Ohm at ff_hot, 136 Ohm at ss_cold) instead of the 500 Ohm of the specification's TIA benches. The feedback factor falls by about 11 dB and the noise gain rises from about 7 to about 23, with Rls counted. The optimum SNDR is therefore judged at 120 Ohm per side, and the TIA benches print their 120 Ohm figures beside the 500 Ohm rows.

## Operating point

The outputs sit at VOCM = VDD/2 (0.85, 0.90 and 0.95 V at ss_cold, tt and ff_hot), which the bias cell makes from 18 equal res_high_po segments and the CMFB holds. Rls, five 625 Ohm units of res_high_po from each virtual ground to VSS, and Rf, four of the same units, set the virtual grounds at VCMI = 5/9 VOCM (0.473, 0.496 and 0.518 V in the receiver bench), where the switches keep a low resistance. Both come from one material, so the ratio does not move with the resistor corner. Rls carries about 160 uA per side at tt.

## Figures at 120 Ohm per side

All figures are from `signoff run signoff/eritia.toml` at commit 514c03a (tia_noise, tia_im3, tia_ac), with the ota drawn and extracted. Noise is a .noise estimate integrated from 0.1 to 10 MHz. The cases with the offset carry the 3 sigma output offset (60 mV differential, the largest of the three locked corners in tia_offset, rounded up) as a DC current into one virtual ground, which moves one output toward VSS by 30 mV. The optimum level is 0.53 V per tone, the model's optimum at tt (532 mV, with 529 mV at ss_cold and 564 mV at ff_hot).

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| output noise, vn_120_uv | 202.5 uV | 179.7 uV | 215.3 uV | 215 at tt, 245 at every locked corner |
| IM3 at 250 mV per tone, im3_120_dbc | -92.2 dBc | -92.4 dBc | -92.2 dBc | |
| IM3 at 300 mV per tone with the offset, im3_120_300_dbc | -88.7 dBc | -89.0 dBc | -88.7 dBc | -68 dBc |
| IM3 at the optimum level with the offset, im3_120_opt_dbc | -76.9 dBc | -76.9 dBc | -77.0 dBc | -72 dBc |
| product change for 6 dB of tone there, im3_120_opt_slope_db | 14.2 dB | 14.4 dB | 14.1 dB | 12 for a pure cubic |
| even-order products in the same case, even_120_opt_dbc | -82.5 dBc | -81.6 dBc | -84.2 dBc | -72 dBc |
| their change for 6 dB of tone, even_120_opt_slope_db | 9.7 dB | 10.1 dB | 9.5 dB | 6 for a pure square |
| lowest and highest output in that case | 0.372 / 1.417 V | 0.326 / 1.379 V | 0.417 / 1.455 V | |
| worst VDS - VDSAT in the ota at the trough of the same swing, vds_margin_peak_v | 0.166 V | 0.102 V | 0.183 V | 50 mV |

## Output swing

At the optimum level the two tones and the offset take one output to 0.33 V at ss_cold and the other to 1.38 V. Every device of the ota stays in saturation there. At the trough of the swing the worst device is the output PMOS of OUTN at tt (0.166 V), the CMFB tail at ss_cold (0.102 V) and the input pair at ff_hot (0.183 V), against 0.171, 0.101 and 0.182 V at rest. The third-order products move 14.1 to 14.4 dB for 6 dB of tone and the even-order products 9.5 to 10.1 dB, so terms past the cubic begin near this level, which the model's characteristic follows with its knots.

## SNDR

The judged figure is the model's sndr_opt_db (doc/datasheet.md), taken on a two-tone record over level with every in-band product: 67.8, 68.5 and 67.6 dB at tt, ss_cold and ff_hot. Noise sets most of the budget at the optimum (-68.5 to -69.7 dBc), then the terms past the cubic (-76.4 to -77.4 dBc), IM3 (-80.0 to -81.0 dBc) and the even-order products (-86.9 to -88.6 dBc). At the crossings, `make crossed-model` gives the same figure at each of the 14 pairings of sweeps/crossed.toml (doc/crossed_corners.md).

At 0.47 V per tone the even-order products read -72.3 and -71.4 dBc at tt and ss_cold on the first compact drawing, 13 dB above the schematic's. One side of each output pair ran beside a common-mode node (OUTP beside cm2 with 14.6 fF against OUTN's 1.0 fF, for example), which turned the outputs' swing into common mode at the signal frequency, and the class-AB output stage mixed it with the differential swing. The drawing now keeps only supplies beside signal tracks and spines (doc/design_notes.md).
