# Crossed corners

The lock holds three corners: tt, ss_cold (ss, 1.7 V, -40 C, high passives) and ff_hot (ff, 1.9 V, 85 C, low passives). The specification's ranges allow other pairings, so each block's shortest benches also run at 14 crossings of process (tt, ss, ff, sf, fs), supply, temperature and passive corner, listed in sweeps/crossed.toml. `make crossed` runs tia_ac, tia_loop, tia_noise, tia_im3, startup and lo_match there, and `make crossed-receiver` runs the receiver at the four crossings that bind the LO drivers and the gain. Their whole output, failures included, is kept in doc/sweeps/crossed.txt and doc/sweeps/crossed_receiver.txt. The figures below come from those records, made at commit a99c616 with the ota drawn and extracted (Magic, capacitance only) and the other cells on the schematic.

## Rows of the project's own

A crossing of supply and temperature on a locked corner's process and passives can be a row, through `at`. Four rows in signoff/eritia.toml run every locked corner at 1.7 and 1.9 V and at -40 and 85 C, and CI judges them to the specification's limits.

| row | limit | worst of the 12 crossings | where |
|---|---|---|---|
| dm_phase_margin_crossed | 55 deg or more | 60.4 deg | ss, 1.9 V, -40 C |
| cm_phase_margin_crossed | 50 deg or more | 72.5 deg | ff, 1.9 V, -40 C |
| startup_crossed | 2 us or less | 0.43 us | ss, 1.9 V, 85 C |
| im3_crossed | -50 dBc or less | -74.5 dBc | ff, 1.7 V, 85 C |

These are the figures of `signoff run signoff/eritia.toml` at commit 073d4ea, whose design is that of the sweeps.

## What the crossings show

| figure | worst crossing | value | target or limit | status |
|---|---|---|---|---|
| DM phase margin | ss, 1.9 V, -40 C, high passives | 60.4 deg | 57 deg (target) | met |
| CM phase margin | ss, 1.7 V, -40 C, low passives | 71.5 deg | 50 deg | met |
| bandwidth, low end | ff, 1.9 V, 85 C, high passives | 8.92 MHz | 9 MHz | missed, listed |
| bandwidth, high end | ss, 1.7 V, -40 C, low passives | 16.11 MHz | 16 MHz | missed, listed |
| noise at 500 Ohm | ff, 1.9 V, 85 C, high passives | 134.3 uV | 150 uV (the row is at tt) | met |
| noise at 120 Ohm | ff, 1.9 V, 85 C, high passives | 322.0 uV | 260 uV at the locked corners | recorded |
| IM3 at 500 Ohm, 250 mV | ff, 1.7 V, 85 C, low passives | -74.5 dBc | -50 dBc | met |
| IM3 at 120 Ohm, 300 mV with the offset | ff, 1.7 V, 85 C, low passives | -60.2 dBc | -68 dBc at the locked corners | recorded |
| start-up | ff, 1.9 V, 85 C, high passives | 0.59 us | 2 us | met |
| worst VDS - VDSAT in the ota | fs, 1.9 V, 85 C, low passives | 0.024 V (input pair) | positive | met |
| LO overlap at VCM + Vth | sf, 1.7 V, -40 C, high passives | 3.4 ps nominal, 7.2 ps under mismatch | none (target at ff_hot) | recorded |
| LO conduction duty | fs, 1.7 V, -40 C, high passives | 24.03 % nominal, 23.7 % under mismatch | 24 % (target at ss_cold) | recorded |
| lo_mismatch image rejection, 3 sigma | ss, 1.7 V, -40 C, low passives | 37.3 dB | 30 dB | met |
| receiver gain | ff, 1.7 V, 85 C, low passives | 22.63 dB | 22 dB (row), 23.0 dB (target) | row met, target missed |
| receiver image rejection | fs, 1.9 V, 85 C, low passives | 91.4 dB | 30 dB | met |

The bandwidth cannot hold at every pairing. Rf (res_high_po) and Cf (cap_mim_m3_1) together spread 1.80 to 1 between the hot high-passive crossings and the cold low-passive ones, against the 1.78 to 1 that the 9 to 16 MHz window allows, so no value of Cf fits both ends. With the typical bandwidth at 11.79 MHz the low end misses by 0.8 % and the high end by 0.7 %. Both misses are listed in signoff/pending.

At 85 C with high passives the 120 Ohm noise and the 300 mV IM3 move together, so the SNDR estimate at those crossings falls under 58 dB (doc/running_drive.md). `make crossed-model` at commit 96d796b ran the model bench at all 14 crossings (doc/sweeps/crossed_model.txt):

| crossing | sndr_opt_db | noise at 120 Ohm |
|---|---|---|
| tt, 1.8 V, 85 C, high passives | 56.8 dB | 306 uV |
| ff, 1.9 V, 85 C, high passives | 56.7 dB | 329 uV |
| fs, 1.9 V, 85 C, low passives | 57.3 dB | 314 uV |
| fs, 1.7 V, -40 C, high passives | 59.4 dB | 234 uV |
| ff, 1.7 V, -40 C, high passives | 60.7 dB | 211 uV |
| sf, 1.9 V, 85 C, low passives | 61.4 dB | 222 uV |
| sf, 1.7 V, -40 C, high passives | 62.1 dB | 195 uV |
| ss, 1.9 V, -40 C, high passives | 63.3 dB | 192 uV |
| ss, 1.7 V, -40 C, low passives | 64.4 dB | 156 uV |
| tt, 1.8 V, -40 C, low passives | 64.8 dB | 158 uV |
| ff, 1.9 V, -40 C, low passives | 65.2 dB | 161 uV |
| ss, 1.7 V, 85 C, high and low passives; ff, 1.7 V, 85 C, low passives | no figure | |

The first three are under the row's 58 dB, set by noise at 85 C. At the last three the model bench refuses its own fit, because the fifth-order characteristic misses the stepped products by 3.1 to 3.3 dB against its 3 dB bound. These corners are not locked, and both cases are listed in signoff/pending (crossed_sndr_120).

The skew corners move the LO pulse width, because the drivers' edges depend on the balance of NMOS and PMOS. Slow NMOS with fast PMOS widens the pulse into a few ps of overlap, and the reverse narrows it to about 24 %. Neither moves a row: the receiver converts with 24.8 dB of gain and 96.9 dB of image rejection at the overlapping crossing.

The CMFB reference device was 15 mV into triode at fs, 1.9 V, 85 C with low passives, which left the outputs 23 mV above VCM and failed start-up there. The CMFB pair's wells were moved to VDD to mend it (doc/design_notes.md).

## Mismatch

`make mismatch` runs tia_loop and tia_im3 at tt under 10 mismatch samples (doc/sweeps/mismatch.txt). The DM margin stays between 75.7 and 77.5 deg, the CM margin between 73.8 and 75.2 deg, and IM3 at 500 Ohm between -84.6 and -83.0 dBc. IM3 at 120 Ohm and 300 mV per tone reads -70.8 to -68.2 dBc, inside the -68 dBc target in every sample, although that case adds each sample's own offset to the 3 sigma offset that the bench applies and so counts the offset twice.
