# Crossed corners

The lock holds three corners: tt, ss_cold (ss, 1.7 V, -40 C, high passives) and ff_hot (ff, 1.9 V, 85 C, low passives). The specification's ranges allow other pairings, so each block's shortest benches also run at 14 crossings of process (tt, ss, ff, sf, fs), supply, temperature and passive corner, listed in sweeps/crossings.toml. `make crossed` runs tia_ac, tia_loop, tia_noise, tia_im3, tia_im3_120 and startup there from signoff/eritia.toml (sweeps/crossed.toml), and lo_match from signoff/lo_driver.toml (sweeps/crossed_lo.toml). `make crossed-model` runs the model bench, and `make crossed-receiver` runs the receiver at the four crossings that bind the LO drivers and the gain. Their whole output, failures included, is kept in doc/sweeps/. The figures below come from make crossed at commit d555bc9, with the ota, mixer, LO drivers and bias drawn and extracted (Magic, capacitance only) and the vm on the schematic; tia_loop carries the LO drivers, the mixer and the vm on TIA I's virtual grounds. make crossed-model was last run at commit 95e73ba, before the mixer, LO drivers and bias were drawn and before Ch fell from 1.9 to 1.15 pF, and make crossed-receiver at commit a99c616, before the outputs moved to VDD/2; neither was run again.

## Rows of the project's own

A crossing of supply and temperature on a locked corner's process and passives can be a row, through `at`. Four rows in signoff/eritia.toml run every locked corner at 1.7 and 1.9 V and at -40 and 85 C, and CI judges them to the specification's limits. A fifth, cmfb_gain_crossed, is a stretch row for the CMFB's design target.

| row | limit | worst of the 12 crossings | where |
|---|---|---|---|
| dm_phase_margin_crossed | 55 deg or more | 56.7 deg (open input) | ff, 1.7 V, 85 C |
| cm_phase_margin_crossed | 50 deg or more | 54.0 deg | ff, 1.9 V, -40 C |
| startup_crossed | 2 us or less | 0.38 us | tt, 1.9 V, 85 C |
| im3_crossed | -50 dBc or less | -94.3 dBc | ss, 1.7 V, 85 C |
| cmfb_gain_crossed (stretch) | 33 dB or more | 38.3 dB | ff, 1.7 V, 85 C |

These are the figures of `signoff run signoff/eritia.toml` in the clean-clone CI run at commit 2e89eb6. The DM margin is the worst of 500 Ohm, 120 Ohm and the open input, with the LO drivers, mixer and vm on TIA I's virtual grounds.

## What the crossings show

The worst figures in this table are over the 14 pairings of sweeps/crossings.toml only. At fs, 1.7 V, 85 C with high passives, a pairing outside them, the ota's lvt input pair leaves saturation at rest, its gain collapses, and the optimum SNDR on transistors at 120 Ohm per side falls under 58 dB: that pairing fails.

| figure | worst crossing | value | target or limit | status |
|---|---|---|---|---|
| DM phase margin, worst of 500 Ohm, 120 Ohm and open input | fs, 1.9 V, 85 C, low passives | 54.96 deg (open input; 58.03 deg at 500 Ohm) | 55 deg (the row, at the locked corners), 57 deg (target) | under 55 deg at a skew pairing, not a row |
| CM phase margin | fs, 1.7 V, -40 C, high passives | 53.98 deg | 55 deg (target) | target missed, row's 50 deg met |
| bandwidth, low end | ff, 1.9 V, 85 C, high passives | 9.01 MHz | 9 MHz | met |
| bandwidth, high end | ss, 1.7 V, -40 C, low passives | 16.15 MHz (16.05 MHz at tt, -40 C, low passives) | 16 MHz | missed, listed |
| noise at 500 Ohm | ff, 1.9 V, 85 C, high passives | 125.4 uV | 150 uV (the row is at tt), 125 uV target | target missed by 0.3 % |
| noise at 120 Ohm | ff, 1.9 V, 85 C, high passives | 270.7 uV | 280 uV (target at the crossings) | met |
| IM3 at 500 Ohm, 250 mV | ss, 1.7 V, 85 C, high passives | -94.3 dBc | -50 dBc | met |
| IM3 at 120 Ohm, 0.53 V per tone with the offset | ss, 1.7 V, 85 C, high passives | -69.6 dBc | -72 dBc at the locked corners | recorded |
| even-order products in that case | ss, 1.7 V, 85 C, high passives | -73.2 dBc | -72 dBc at the locked corners | met |
| CMFB loop gain at 1 kHz | ff, 1.7 V, 85 C, low passives | 38.3 dB | 33 dB | met |
| start-up | ff, 1.9 V, 85 C, high passives | 0.56 us | 2 us (1 us target) | met |
| worst VDS - VDSAT in the ota, at rest and at the optimum level's trough | fs, 1.9 V, 85 C, low passives | 0.070 V | 50 mV | met |
| lo_mismatch image rejection, 3 sigma of 30 samples | ss, 1.7 V, -40 C, low passives | 36.7 dB | 30 dB | met |
| optimum SNDR at 120 Ohm (model, commit 95e73ba) | ss, 1.7 V, 85 C, high passives | 64.3 dB | 60 dB (target), 58 dB (row) | met, every fit held |

The DM margin with the input open is lowest at fs with low passives at 85 C: 54.96 deg at 1.9 V, and 51.37 deg at 1.7 V, a supply crossing of that pairing that the crossed rows' runs in the same record reach. There the loop crosses in the main path's phase dip, like ff, 1.7 V, 85 C, where the locked crossings are lowest (56.70 deg). The specification names no skewed process corner, so neither is a row.

The bandwidth cannot hold at every pairing. Rf (res_high_po) and Cf (cap_mim_m3_1) together spread 1.79 to 1 between the hot high-passive crossings and the cold low-passive ones, against the 1.78 to 1 that the 9 to 16 MHz window allows, so no value of Cf fits both ends. The high end also fails at ff, 1.7 V, -40 C with low passives, ff_hot's own process and passives at the other supply and temperature ends: 16.03 MHz (signoff sim of tia_ac at commit 97857bc). At ff, 1.9 V, -40 C with low passives the same run and make crossed read 15.97 MHz, under the limit by 0.2 %. The low end holds with 0.1 % to spare. The miss is listed in signoff/pending (crossed_bandwidth).

`make crossed-model` (doc/sweeps/crossed_model.txt, commit 95e73ba) gives a figure at all 14 crossings, and the characteristic meets the stepped products within the bench's 3 dB at every one:

| crossing | sndr_opt_db | noise at 120 Ohm (model) |
|---|---|---|
| ss, 1.7 V, 85 C, high passives | 64.3 dB | 259 uV |
| tt, 1.8 V, 85 C, high passives | 64.7 dB | 263 uV |
| ff, 1.9 V, 85 C, high passives | 65.0 dB | 268 uV |
| ff, 1.7 V, 85 C, low passives | 65.7 dB | 225 uV |
| fs, 1.9 V, 85 C, low passives | 66.2 dB | 234 uV |
| ss, 1.7 V, 85 C, low passives | 66.8 dB | 209 uV |
| fs, 1.7 V, -40 C, high passives | 67.6 dB | 191 uV |
| ff, 1.7 V, -40 C, high passives | 68.1 dB | 184 uV |
| sf, 1.9 V, 85 C, low passives | 68.3 dB | 204 uV |
| sf, 1.7 V, -40 C, high passives | 68.5 dB | 180 uV |
| ss, 1.9 V, -40 C, high passives | 69.8 dB | 177 uV |
| ss, 1.7 V, -40 C, low passives | 70.8 dB | 145 uV |
| tt, 1.8 V, -40 C, low passives | 71.4 dB | 145 uV |
| ff, 1.9 V, -40 C, low passives | 71.8 dB | 146 uV |

The lowest figures are at 85 C with high passives, where the noise is highest. Each of the 14 crossings is above the 60 dB target, and four are under the 66 dB stretch row.

The skew corners move the LO pulse width, because the drivers' edges depend on the balance of NMOS and PMOS. Slow NMOS with fast PMOS widens the pulse into a few ps of overlap, and the reverse narrows it to about 24 %. Neither moved a row: the receiver converted with 24.8 dB of gain and 96.9 dB of image rejection at the overlapping crossing (make crossed-receiver, commit a99c616).



## Mismatch

`make mismatch` runs tia_loop, tia_im3 and tia_im3_120 at tt under 10 mismatch samples (doc/sweeps/mismatch.txt, commit 4863856). The DM margin, worst of 500 Ohm, 120 Ohm and the open input with the LO drivers, mixer and vm on the virtual grounds, stays between 74.1 and 75.4 deg, the CM margin between 56.0 and 57.6 deg, IM3 at 500 Ohm between -100.7 and -100.5 dBc, and IM3 at 120 Ohm and 300 mV per tone between -88.8 and -88.5 dBc, although that case adds each sample's own offset to the 3 sigma offset that the bench applies and so counts the offset twice. The output offset under 30 samples at tt is part of every signoff run (tia_offset).
