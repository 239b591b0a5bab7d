# TIA at the running drive

In the receiver each baseband side reaches the 100 Ohm source through two switches for half of every LO period, so each TIA input sees about 120 Ohm per side (114 Ohm at ff_hot, 136 Ohm at ss_cold) instead of the 500 Ohm of the specification's TIA benches. The feedback factor falls by about 11 dB and the noise gain rises from 6 to about 22. The optimum SNDR is therefore judged at 120 Ohm per side, and the TIA benches print their 120 Ohm figures beside the 500 Ohm rows.

## Figures at 120 Ohm per side

All figures are from `signoff run signoff/eritia.toml` at commit 073d4ea (tia_noise and tia_im3), with the ota drawn and extracted. Noise is a .noise estimate integrated from 0.1 to 10 MHz. The 300 mV case carries the 3 sigma output offset (95 mV differential, the largest of the three locked corners in tia_offset) as a DC current into one virtual ground, which moves one output toward VSS by 47.5 mV.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| output noise, vn_120_uv | 223.4 uV | 193.8 uV | 245.4 uV | 230 at tt, 260 at every corner |
| IM3 at 250 mV per tone, im3_120_dbc | -75.0 dBc | -77.5 dBc | -73.4 dBc | |
| IM3 at 300 mV per tone with the offset, im3_120_300_dbc | -69.3 dBc | -71.2 dBc | -68.2 dBc | -68 dBc |
| product change for 6 dB of tone at 300 mV, im3_120_300_slope_db | 15.3 dB | 15.7 dB | 15.1 dB | 12 for a pure cubic |
| lowest output in the 300 mV case, out_min_120_300_v | 0.207 V | 0.176 V | 0.239 V | |
| VCM | 0.500 V | 0.472 V | 0.528 V | |

## Output swing

The swing below VCM is set by the output NMOS (124 um, lvt, about 0.8 to 0.9 mA), whose VDSAT is 0.12 to 0.18 V. The PMOS side keeps more than 0.55 V of margin at every corner. A DC sweep on the schematic, before the ota was drawn, of a differential current into the virtual grounds (scratch decks, not a committed bench) found the NMOS leaving saturation at an output of 0.144 V at tt, 0.111 V at ss_cold and 0.173 V at ff_hot, and the closed-loop gain 1 % low at 0.172, 0.137 and 0.205 V. In the 300 mV case with the offset the lowest output keeps about 45 mV of VDS above VDSAT, which is where fifth-order terms begin and why the product moves 15 to 16 dB for 6 dB of tone rather than 12. ff_hot has the least room, because both VCM and VDSAT are highest there.

## SNDR estimate

The judged figure is the model's sndr_opt_db (doc/datasheet.md): 60.5, 61.8 and 59.9 dB at tt, ss_cold and ff_hot, at 284, 277 and 279 mV per tone (`make signoff` at commit ac62a19). The estimate below, from the TIA benches' printed figures alone, came first and is kept for comparison.


Two tones of peak amplitude A each at the output give a signal power S = A^2 (both tones), two third-order products of total power D = A^6 / OIP3^4, and noise N^2. OIP3 follows from the product measured at A0 = 300 mV as OIP3 = A0 10^(-IM3/40). The estimate below is S/(N^2 + D) at A = 300 mV, the largest level that the bench shows to be clear of the swing limit. The cubic optimum, where D = N^2/2, lies at 342 to 355 mV per tone, past that limit, and is printed for comparison only. Neither figure is judged. The model's sndr_opt_db, a measured S/(N+D) over level on a two-tone record with every in-band product, is the figure that the sndr_opt row judges. It reads 1.0 to 1.3 dB under this estimate, because it counts the even-order products and the growth past the cubic, and its best level lies near 280 mV.

| corner | S/(N+D) at 300 mV per tone | cubic optimum (level) |
|---|---|---|
| tt | 61.7 dB | 62.0 dB (346 mV) |
| ss_cold | 63.1 dB | 63.5 dB (355 mV) |
| ff_hot | 60.9 dB | 61.1 dB (342 mV) |

With the offset applied, the even-order products at 2 and 8 MHz come up as well (about -70 and -62 dBc at tt in the first circuit), because the offset breaks the differential symmetry. They are in band and count as distortion in the model. At the crossed corners that are hot with high passives, or fast and hot at 1.7 V, the noise rises to 274 to 322 uV and IM3 at 300 mV to -60 to -64 dBc (make crossed at commit a99c616, doc/sweeps/crossed.txt), and the same estimate falls to 57.5 to 58.5 dB, its cubic optimum to 57.8 to 58.5 dB. These corners are not locked, so the sndr_opt row does not judge them. The model itself, run there by make crossed-model, reads 56.7 to 57.3 dB at three hot crossings (doc/crossed_corners.md), which are listed in signoff/pending.
