# Design notes

Each entry is a failure met while building eritia, with its cause and the fix. Figures come from schematic simulations in ngspice at the corner named.

## LO drivers and mixer

| failure | cause | fix |
|---|---|---|
| Mismatch seeds gave identical results | The corner header sets its own `.option seed`, and the first seed given wins | Set the seed before the model header in scratch decks. The benches leave seeds to signoff. |
| Phases seemed to overlap by 4 to 21 ps when conduction was counted at 1.0 V | With its source at VCM the switch's Vth is 0.73 to 0.87 V, so it turns on at 1.23 to 1.37 V, and it is above 30 kOhm at 1.0 V | Duty and overlap are tuned and measured at VCM plus the replica switch's Vth, which the receiver bench writes to turnon.txt |
| Pulse width moved the wrong way across corners | A stage that outputs a low pulse widened it at ss_cold, one that outputs a high pulse widened it at ff_hot | First stage p/n ratio 2.5 with fanout 4, which widens the pulse about 20 ps at ss_cold; the second-stage pfet and the output nfet set the width |
| A pfet-heavy first stage (1/4 um) lost the pulse, with no LO at ss_cold | High trip point and weak pull-down into a large fanout | Moderate p/n ratio |
| A minimum-size first stage (1.2/3 um) gave 8 to 11 ps of skew under mismatch | Small devices, large Vth spread | 3.6/9 um with fanout 4, 3 ps or less |
| Output rise of 43 ps and 23.2 % duty at ss_cold with a 40/100 um output stage | Output stage too weak for 0.35 pF of switch gates | 66/200 um output and a larger third stage, at about 4 mW more |
| Four LO drivers take 12.7 mW at tt against an 8 mW budget | The switch gates alone take 4.1 mW, and a 30 ps rise at ss_cold needs the 200 um output pfet | Kept for the first cut, since the 40 mW limit holds. A 10.6 mW variant gave a 32.4 ps rise at ss_cold. Later resized to 11.6 mW, still over the budget (see LO driver power) |

## LO driver power

In the first cut the output stage took 6.0 mW of the drivers' 12.7 mW at tt, the third stage 4.5 mW, the second 1.3 mW and the first 0.85 mW, each read from its own supply in a scratch copy of lo_match. The switch gates are about 4.1 mW of the output stage's share and cannot be sized away, and the third stage spends most of its share on the output stage's gates. Each attempt below was run in lo_match at the three locked corners without mismatch. Widths are in um and only those changed from the first cut are listed (xn1 3.6, xp1 9, xn2 16, xp2 30, xn3 18, xp3 45, xn4 66, xp4 200).

| attempt | widths changed | power at tt (mW) | rise / fall at ss_cold (ps) | duty at ss_cold (%) | overlap at ss_cold / ff_hot (ps) | duty at ff_hot (%) | result |
|---|---|---|---|---|---|---|---|
| 0 | none (first cut) | 12.70 | 30.26 / 26.51 | 25.22 | 2.41 / 0 | 24.13 | rise 0.26 ps over |
| 1 | xn3 27 | 12.95 | 27.07 / 26.71 | 27.18 | 24.2 / 6.9 | 25.62 | overlap |
| 2 | xn3 27, xp3 36 | 12.74 | 26.90 / 29.53 | 28.99 | 44.3 / 19.0 | 26.71 | overlap |
| 3 | xp4 170, xn4 56 | 11.91 | 31.72 / 27.10 | 24.90 | 0 / 0 | 24.16 | rise |
| 4 | xp4 170, xn4 56, xn3 27, xp2 20 | 11.98 | 29.53 / 27.38 | 24.19 | 0 / 0 | 24.18 | holds |
| 5 | as 4 with xp2 14 | 11.85 | 29.20 / 27.67 | 21.44 | 0 / 0 | 22.71 | duty |
| 6 | xp4 140, xn4 50, xn3 36, xp2 20 | 11.51 | 32.34 / 27.70 | 24.15 | 0 / 0 | 24.61 | rise |
| 7 | xp4 150, xn4 52, xn3 32, xp2 20 | 11.63 | 31.11 / 27.49 | 24.17 | 0 / 0 | 24.45 | rise |
| 8 | xp4 170, xn4 56, xn3 27, xp3 38, xp2 17 | 11.77 | 29.59 / 29.04 | 24.50 | 0 / 0 | 24.39 | holds |
| 9 | xp4 170, xn4 48, xn3 27, xp2 20 | 11.76 | 29.04 / 29.38 | 24.47 | 0 / 0 | 24.50 | holds |
| 10 | xp4 160, xn4 48, xn3 32, xp2 20 | 11.70 | 29.59 / 28.98 | 24.63 | 0 / 0 | 24.79 | holds |
| 11 | xp4 170, xn4 48, xn3 27, xp3 40, xp2 18 | 11.60 | 29.07 / 30.40 | 24.68 | 0 / 0 | 24.66 | fall |
| 12 | xp4 150, xn4 48, xn3 38, xp2 22 | 11.72 | 30.44 / 28.61 | 25.39 | 4.3 / 3.9 | 25.35 | rise, overlap |
| 13 | xp4 160, xn4 48, xn3 32, xp3 42, xp2 18 | 11.59 | 29.63 / 29.56 | 24.37 | 0 / 0 | 24.69 | holds, but one of 30 mismatch samples reads 23.995 % at ss_cold |
| 14 | as 13 with xp1 7 | 11.58 | 29.56 / 29.43 | 25.93 | 10.3 / 8.5 | 25.77 | overlap |
| 15 | as 13 with xp2 19 | 11.61 | 29.59 / 29.51 | 24.77 | 0 / 0 | 24.91 | holds, little gap at ff_hot |
| 16 | as 13 with xp2 18.5 | 11.60 | 29.61 / 29.53 | 24.58 | 0 / 0 | 24.80 | kept |

Attempt 16 is the present lo_driver, 1.1 mW below the first cut. A wider xn3 turns the output pfet on sooner, so a smaller output stage keeps its rise, but it also advances the rise and widens the pulse. A narrower xp2 delays the rise again and takes the width back, and it is a sensitive trim (about 0.2 % of duty at ss_cold for 0.5 um). In the receiver at tt the kept driver gives 26.6 mW in all (27.7 mW before), a gain of 24.13 dB and a lowest duty of 24.73 %, which lo_match reads as 24.76 %. The 8 mW budget is not reached by sizing, because about 1 ps of rise at ss_cold is lost for every 10 % taken off the output stage, and the first cut had no rise margin left.

Under the same 30 mismatch samples the kept driver compares with the first cut as follows.

| figure | first cut | attempt 16 |
|---|---|---|
| tt: largest I/Q width difference | 3.54 ps | 3.39 ps |
| tt: largest skew | 2.93 ps | 2.89 ps |
| tt: irr_db, mean less 3 sigma | 40.4 dB | 42.0 dB |
| ss_cold: lowest duty | 24.88 % | 24.20 % |
| ss_cold: largest overlap | 6.2 ps | 0 ps |
| ss_cold: largest skew | 4.00 ps | 4.32 ps |

The kept driver shows no overlap at ff_hot in any of the 30 samples. Skew at ss_cold exceeds 3.5 ps in both, and the lo_mismatch row is judged at tt only.

## Bias

| failure | cause | fix |
|---|---|---|
| Bias outputs 3 % low at ss_cold with L = 2 mirrors | The sinks run at Vds 0.34 V against the diode's 0.8 V | L = 4 |

## OTA and TIA

| failure | cause | fix |
|---|---|---|
| ngspice found no model for the lvt PMOS at L = 0.25 um | pfet_01v8_lvt has no bin under L = 0.35 um | L = 0.35 |
| Input pair at 0.19 V VDS, in triode, with gm/gds of 7 | First-stage loads too narrow | Wider loads, then lvt loads |
| Negative DM phase margin, with the main path dominant up to 300 MHz | Too much gain and bandwidth in the main path near the crossover | Second-stage capacitor C2, second-stage current cut to 1/12 of the first-stage load, larger series output capacitors and Rz |
| Notch in the DM loop and 20 to 35 degrees of margin at ff_hot | The main and Gff paths were nearly antiphase near 100 MHz, and the Gff pair was close to triode at ff_hot (VDS 0.22 V) | Replica bias for the Gff sources, input pair at L = 0.35 to raise the first-stage pole, Cs of 20 pF |
| A resistor in series with C2, a low-pass ahead of the output gate, or extra output capacitance each made the loop worse or unstable | Each added phase lag near the crossover | All dropped |
| CMFB reference device out of saturation at ff_hot | CMO sat too high | Output NMOS and CMFB diode made lvt, wider CMFB pair |
| CMFB phase margin fell to 53 degrees with the real bias cell | The 40 kOhm VCM divider left VCM soft at the CMFB pair | 1.5 pF on VCM inside the ota |
| Gff admittance read as the passive loading of its output capacitors | It was read in the voltage-injection run | Read with the loop closed at 500 Ohm |
| Wrong return ratio from the first current-injection run | Sign of the injected current | Checked against a known loop |
| Gff admittance 0.36 mS at ss_cold, over the 0.3 mS target | High R and C move Gff's high-pass corners down | Smaller degeneration capacitor and Gff output resistors once the shunt at the virtual ground was reworked (see Crossed corners), 0.28 mS |
| The open-input DM margin voided every tia_loop figure under the planted fault | The loop script exited with an error on a design figure, and signoff treats a post that fails as a crash | The open-input margin is printed as read and named on stderr; only missing or garbled records fail the script |
| 120 Ohm noise of 310 uV at tt, 55 % of it from the first-stage loads | The loads ran at gm/Id 18 with more gm (9.9 mS) than the input pair (6.3 mS) | Each load is degenerated by about 160 Ohm (gm down by 3), the stage runs at 1.5 mA and the pair is 640 um wide. 220 uV at tt, 191 uV at ss_cold, 242 uV at ff_hot |
| Degenerated loads put the input pair in triode at ff_hot, 338 uV of noise | pfet_01v8_lvt has a threshold of 0.12 V there, so the tail sat only 0.28 V above the loads' drains | The pair's well is tied to VDD. Body effect lifts the tail by 0.14 V at tt and 0.18 V at ff_hot, and less at ss_cold where the tail source has the least room |
| Second stage sourced at the loads' degeneration node: first-stage gain up 10 dB, DM margin 38 deg and Gff admittance 2.4 mS at ss_cold | The second stage's current raised that node and turned the loads off, a negative conductance of about 0.56 mS at the first-stage output | The second stage has its own degeneration resistor at five times the load's, with one fifth of its width, so the mirror ratio holds |
| Output offset 3 sigma of 113 mV at tt with 1.3 by 5.25 um degeneration resistors | Resistor mismatch across the loads' 0.12 V drop | 15 by 6.2 um resistors, 71 mV (81 mV once the bench printed the signed offset) |
| A pair of L = 0.5 or 0.7 um (for offset and flicker) took the DM margin to 48 and 44 deg at ss_cold and Gff's admittance to 0.77 and 1.17 mS | First-stage gain up 5.5 and 8.6 dB, which raises both paths, and a lower first-stage pole | L = 0.35 um. A 3.6 kOhm resistor across the first-stage outputs restored the gain with L = 0.7 um but gave 228 uV of noise and a common-mode peak of -5 dB at ss_cold |
| Halving Gff with the higher-gain first stage, then a larger C2, gave 25 to 44 deg | The crossover fell where the main path (-140 to -165 deg) and the Gff path (near 0 deg) nearly cancel | Gff kept near its first-cut strength, C2 unchanged |
| CMFB margin 51 deg at ss_cold after the second stage was widened | Its dominant pole sat too close to the next one | Longer gate resistors, later replaced by the larger gate coupling capacitor below |
| DM margin at ss_cold (500 Ohm) and at ff_hot could not both reach 60 deg by moving the series output capacitors, Ch, Rz or the degeneration capacitor | ss_cold crosses near 330 MHz on the Gff plateau, ff_hot near 110 MHz in the main path's phase dip. Gff's plateau moves about 6 dB between them, mostly from gm/Id against temperature in the first stage and in Gff, and every knob traded about one degree for one | Gff pair narrowed to 120 um (less gm drift with temperature) at 0.9 mA, first-stage loads narrowed to 250 um (higher first-stage pole), then the degeneration capacitor and Ch set for 60.7 and 61.8 deg |
| IM3 at 300 mV per tone, 120 Ohm, with the bench's 125 mV offset: -66.9, -68.0 and -66.7 dBc | The output stage's own IM3 is about -42 dBc there and the 1 pF gate coupling capacitor gave the NMOS less than half of the second-stage swing | 6 pF coupling capacitor and a 124 um output NMOS: -68.7, -70.2 and -68.1 dBc. A 260 to 300 um NMOS read 0.7 to 1.3 dB worse, because its gate takes more of the coupled swing and the in-band loop gain falls |
| Start-up took 1.07 us at ss_cold, and tia_im3's window was not settled | 274 kOhm gate resistors with the 6 pF coupling capacitor, a 1.7 us time constant | 91 kOhm, 0.6 us. Start-up 0.23 to 0.33 us, CM margin 74 deg |
| CMFB pair wells at VDD lifted the reference device's margin at ff_hot but left the CMFB tail 0.084 V at ss_cold | The tail rose with the pair's threshold | Dropped. The reference device keeps 0.104 V at ff_hot and 0.053 V at ff, 1.7 V, 85 C with low passives |
| At fs, 1.9 V, 85 C with low passives the outputs settled 23 mV above VCM, so startup never entered its 20 mV band, and the CMFB reference device was 15 mV into triode | The reference device's drain (CMO, the output NMOS gate) sits about 0.15 V above its gate (VCM), which needs a PMOS threshold above 0.15 V, and the lvt device there has 0.14 V | CMFB pair wells at VDD after all. Start-up at that corner 0.30 us, worst headroom 0.024 V (input pair), and the CMFB tail keeps 0.084 V at ss_cold |

## Crossed corners

The DM margin is also checked at the 14 crossed corners of sweeps/crossed.toml against 57 deg. Before the change below the worst were fs, 1.9 V, 85 C with low passives (55.5 deg) and ss, 1.9 V, -40 C with high passives (56.7 deg). The hot corners with low passives cross near 100 MHz in the main path's phase dip, like ff_hot, and the cold corners with high passives cross near 340 MHz past Gff's plateau, like ss_cold. Most knobs move the two groups in opposite directions, as the single changes from the earlier design show (tia_loop, dm_pm_deg, and Gff's admittance at ss_cold).

| change | ss_cold | ss, 1.9 V, cold, high | ff_hot | fs, hot, low | ss, hot, low | Gff admittance (mS) |
|---|---|---|---|---|---|---|
| none | 60.7 | 56.7 | 61.8 | 55.5 | 59.8 | 0.49 |
| C2 40 um | 64.8 | 60.5 | 60.1 | 53.2 | 55.7 | 0.49 |
| Cs 120 um | 60.9 | 56.9 | 64.2 | 58.6 | 62.3 | 0.49 |
| Ch 35 um | 60.0 | 56.1 | 64.7 | 57.5 | 62.7 | 0.49 |
| Rz w 6.5 um | 62.7 | 58.6 | 60.4 | 54.2 | 57.7 | 0.49 |
| Gff output resistors l 5 um | 62.0 | 57.9 | 59.4 | 53.6 | 56.3 | 0.40 |
| degeneration capacitor 48 um | 62.1 | 58.0 | 59.6 | 53.9 | 56.6 | 0.42 |
| series output capacitors 47 um | 61.5 | 57.4 | 59.8 | 54.0 | 57.2 | 0.45 |
| Cc 25 um | 59.3 | 55.4 | 67.1 | 59.4 | 66.3 | 0.68 |
| Rc l 1.5 um | 64.2 | 59.9 | 55.8 | 51.2 | 51.3 | 0.38 |
| Gff tails 100 um | 60.7 | 56.7 | 62.7 | 55.2 | 60.3 | 0.48 |

Cs is the only knob that lifts the hot corners without costing the cold ones, because a larger Cs moves the Rz zero down and widens the flat region through the dip. The present sizes use it with a smaller Ch for the hot corners and spend the margin this gives on a lower Rz, shorter Gff output resistors and a smaller degeneration capacitor, which help the cold corners and lower Gff's admittance. Rz is placed at the virtual ground and Cs below it, so that the MIM bottom plate of Cs sits at VSS. With the bottom plate on the node between them (845 fF at 34 pF) it shunted Rz above about 800 MHz and cost 1.2 to 1.7 deg at the hot corners.

| failure | cause | fix |
|---|---|---|
| DM margin 55.5 deg at fs, 1.9 V, 85 C, low passives, and 56.7 deg at ss, 1.9 V, -40 C, high passives | The locked corners' split between the dip and the plateau, widened by the passive spread | Cs 34 pF, Ch 1.9 pF, Rz about 215 Ohm at the virtual ground, Gff output resistors l = 5 um and degeneration capacitor 45 um. Worst crossed corner 59.2 deg (ss, 1.7 V, 85 C, low passives) |
| C2 of 40 um with Cs of 120 um and Ch of 35 um gave 64.0 deg at ss_cold and 58.5 deg at the worst crossed corner, but -67.0 dBc at 300 mV per tone, 120 Ohm, at ff_hot | The lower second-stage pole alone takes 1.1 to 1.2 dB of loop gain at 7 MHz | C2 unchanged at 35 um |
| Cs of 39 pF (140 um) gave -67.97 dBc at 300 mV per tone, 120 Ohm, at ff_hot | Cs lowers the feedback factor at 7 MHz, 1.7 dB of loop gain at 500 Ohm | 34 pF (130 um), -68.09 dBc |
| The netlist read 1.2 to 1.7 deg below the scan at the hot corners once the bottom-plate estimate was scaled to the larger Cs | The bottom plate of Cs sat on the Rz node and shunted Rz | Rz and Cs swapped, bottom plate at VSS. The hot corners gained 3 to 4 deg |
| A 130 or 240 Ohm resistor in series with the degeneration capacitor, meant to steady Gff's gm against temperature, cost 3 to 14 deg at every corner | It takes away the phase that the degeneration adds near the crossover | Dropped |
| DM margin 53.65 deg with the input open at ff, 1.7 V, 85 C with low passives, against 55 deg, once tia_loop carried eritia's LO drivers and mixer (LO stopped) and the vm (off) on TIA I's virtual grounds; the TIA alone read 55.24 deg there, and the bench had judged only 500 and 120 Ohm. A copy with the real Q TIA and bias cell read the same 53.65 deg (signoff sim at commit 4a4f89b) | With the input open the feedback factor is largest, so the loop crosses near 117 MHz, where the phase that Gff's path adds runs out and each femtofarad on the virtual ground costs phase. The top level adds about 0.4 pF a node: with Ch of 27 um the loaded loop read 55.46 deg, what the TIA alone read at 31 um | Ch of 24 um (1.15 pF): 56.70 deg there, and 58.76 deg at ss, 1.9 V, -40 C, which falls from 59.77 deg. Rz at l = 2.4 and 2.8 um instead read 54.83 and 55.54 deg at their worst crossings, since a higher Rz costs the cold ones. The bandwidth at ss, 1.7 V, -40 C with low passives falls from 16.159 to 16.147 MHz, and the noise by up to 0.2 uV (signoff sim at commit 97857bc) |

The larger Cs raises the noise gain near 10 MHz and lowers the in-band loop gain. Against the earlier sizes the output noise rises by about 3 uV at 500 Ohm and 120 Ohm, and IM3 at 300 mV per tone, 120 Ohm, by 0.3 to 0.5 dB at the locked corners. No bias current was changed. In the receiver at tt the power reads 26.89 mW against 26.90 mW, and the gain 23.98 dB against 24.14 dB. The smaller Ch, which returns less of the mixer's harmonic current, is the likely cause, but this was not isolated in simulation.

| corner | dm_pm_deg | dm_pm_open_deg | gff_y10_ms |
|---|---|---|---|
| tt | 75.5 | 70.0 | 0.156 |
| ss_cold | 66.0 | 56.2 | 0.282 |
| ff_hot | 64.2 | 63.8 | 0.183 |
| ss_hot_high | 78.0 | 72.3 | 0.229 |
| ss_hot_low | 59.2 | 61.0 | 0.172 |
| ss_cold_low | 64.5 | 69.3 | 0.150 |
| ss_cold_high_1v9 | 61.5 | 52.6 | 0.314 |
| tt_hot_high | 80.0 | 76.4 | 0.209 |
| tt_cold_low | 69.8 | 68.4 | 0.151 |
| ff_hot_high | 81.3 | 81.7 | 0.193 |
| ff_hot_low_1v7 | 60.3 | 57.0 | 0.205 |
| ff_cold_low | 74.0 | 68.2 | 0.154 |
| ff_cold_high_1v7 | 75.6 | 64.2 | 0.219 |
| sf_cold_high | 63.5 | 54.5 | 0.321 |
| fs_cold_high | 84.4 | 75.1 | 0.180 |
| sf_hot_low | 62.4 | 75.1 | 0.154 |
| fs_hot_low | 59.4 | 55.0 | 0.217 |

## Output common mode at VDD/2

The outputs were lifted from VCMI to VOCM = VDD/2 by a level-shift resistor Rls (five 625 Ohm units of res_high_po) from each virtual ground to VSS, with Rf made of four of the same units, so VCMI is 5/9 of VOCM. Figures are from `signoff sim signoff/eritia.toml BENCH --schematic` at tt on copies of the design, unless named.

| failure | cause | fix |
|---|---|---|
| A PMOS lvt CMFB pair sensing 0.9 V would have left its tail no room at 1.7 V and ss_cold | Its source sits a PMOS VGS above 0.85 V, at about 1.6 V | An nfet_01v8_lvt pair with an NMOS tail, pfet_01v8_lvt diode loads and a 1:1 PMOS mirror into CMO, so CMO stays an NMOS VGS above VSS as the output NMOS gate needs |
| CMFB tail at VDS - VDSAT of 22 mV | The 2 um BIASN diode set a VDSAT of 0.24 V for every NMOS mirrored from it | BIASN diode 8 um (two fingers), its mirrors scaled to match, CMFB pair and tail 40 um: 0.17 V at tt and 0.10 V at ss_cold |
| Output common mode 26 to 41 mV under VOCM (tia_offset, 30 samples) | The CMO sink and diode took 40 uA of the pair's 50 uA half, so the pair ran off balance | Sink of 45 uA: -10.6 to 2.8 mV |
| Noise at 120 Ohm of 231.6 uV with Rls, and still 227.3 uV with the first stage at 1.9 mA (tail of 420 um) | The first stage gave a gain of only 7.2: the l = 0.35 um pair at 0.28 V of VDS has a gds of 1.43 mS against a gm of 10.9 mS, so the second stage's PMOS load (63 uV a side) and degeneration reached the output almost unsuppressed | Pair of 896 um at l = 0.5 um, with the same W/L: first-stage gain 23.7 dB, 192.3 uV |
| The l = 0.5 um pair took the DM margin to 47 deg at tt (39 deg open input) | The higher first-stage gain raised both the main and the Gff path, and its output pole, now near 50 MHz, added 15 to 21 deg of lag at the 300 MHz crossover. The earlier sessions met the same loss (design notes above) | A lag network between o1p and o1n (1.56 kOhm a side and 5 pF), which lets the first stage's gain fall above the band: 67.7 deg. Rz cut from 215 to 167 Ohm, which lowers the virtual ground's impedance at the crossover against the larger pair's gate capacitance: 73.4 deg at tt, 64.9 at ss_cold, 62.6 at ff_hot |
| A 2 pF lag capacitor, for area, read 60.1 deg at ff_hot | Less of the first stage's gain is taken away at the crossover | 5 pF kept |
| Rz of 125 Ohm read 58.4 deg at ff_hot | The zero moves up, past the main path's dip at the hot corners | 167 Ohm kept |
| The positive common-mode loop through the virtual ground peaked at -1.8 dB at ss_cold with the input open (extracted) | The larger pair and tail carry more capacitance at the tail, so the first stage's common-mode gain rises near 45 MHz, where the loop peaks | Load degeneration cut from 162 to 125 Ohm, which lowers the loads' common-mode impedance: -4.3 dB (extracted), with 3.5 deg more DM margin at ss_cold and 1 uV more noise |
| Gff's admittance at 10 MHz read 0.46 mS at ss_cold (extracted), over the 0.3 mS target | Gff senses the first stage's output, whose gain rose by 6.5 dB | Cc of 16 um read 0.21 mS but 50.0 deg at ff_hot, and Cc of 12 um 40.5 deg. Cc kept at 22 um, and the target is left open |
| tia_ac read the 500 Ohm bandwidth about 1 MHz high | Its 10 nF coupling capacitors put a 32 kHz high-pass under the 100 kHz reference, which therefore read the flat band 0.42 dB low. The landed circuit read 11.8 MHz at tt where its -3 dB point lies at 10.8 MHz | The source sits at VCMI with no coupling capacitor. Cf retrimmed from 54.75 to 52.4 um: 11.81, 9.45 and 15.38 MHz at tt, ss_cold and ff_hot |
| With steps up to 0.8 V per tone the characteristic missed the stepped products by 2.6 dB at tt and ss_cold (the bound is 3 dB) | The deepest steps clip hard, which the knots placed at fractions of the widest linear output follow poorly | Steps up to 0.71 V per tone, above every optimum found. The same records refitted without the 0.8 V step missed by 0.29 dB at tt and 1.82 dB at ss_cold |
| On the first compact drawing the even-order products at 0.47 V per tone with the offset read -72.3 and -71.4 dBc at tt and ss_cold (extracted), against -85.6 and -84.8 dBc on the schematic | One side of each pair ran beside a common-mode node in the spine field and the channels: OUTP beside cm2 with 14.6 fF against OUTN's 1.0 fF, OUTN beside VOCM with 7.9 fF, fdn beside cm2 with 9.2 fF. The outputs' swing enters the second stage's common mode at the signal frequency, and the class-AB stage mixes it with the differential swing. On the schematic 5 fF from OUTP to cm2 alone took ss_cold to -79.8 dBc, while 15 to 30 fF more to VSS on one side of o1, xa, s1 or o2 moved nothing | Only a supply stands next to a signal track or spine, with the common-mode and bias nets grouped beyond a supply; shields of 0.4 um, 0.5 um between spines and 0.4 um between tracks hold the area at 58,204 um2. -84.9 and -84.1 dBc |
| The symmetric drawing took the CMFB loop's margin from about 70 to 57 deg | CMO no longer couples into the outputs (3.6 and 3.3 fF before), a path that led the CMFB's slow gate network, and the sense node carries 15 fF more | Kept, because the margin holds the 50 deg row and the 55 deg target at the locked corners (see Open targets) |
| With the symmetric drawing the model bench stopped at tt and one more corner, because the 500 Ohm sweep held its best level at the sweep's top edge | The 500 Ohm optimum moved up with the lower even-order products, past the 4 dB that the sweep spans above its predicted centre | The sweep grows a step at a time past an edge that holds the best level, up to 8 steps, and a 500 Ohm optimum that still cannot be held, or lies past the stepped range, earns a note, as its fit errors do. The 120 Ohm figure still fails on either |
| The receiver bench stopped at its 20 minute ngspice limit in one signoff run at commit 95e73ba | The 0.6 us transient takes about 61 s per 60 ns on the compact drawing's extraction against 34 s on the schematic (the same 15,000 time points, more nodes and coupling capacitors), about 10 minutes alone and over 20 on a machine running the sweeps beside it | The receiver runs its transient with a 45 minute limit and the bench with 60 minutes. CI on an idle machine took 15.2 minutes in all |
| The tail fault's patch no longer applied once the tail was widened | Its context was the old tail line | Rewritten for the 420 um tail, still a tenth of its width |
| The whole-chain bench stopped at 20 minutes | The 2 us receive-length transient takes about 35 minutes on one core | The chain runs its transients with a 150 minute limit, since the 3 us record of the two-period window took 50 to 60 minutes a run beside the other corners |
| make chain at commit 95e73ba read the chain's third-order products at -77.1, -73.7 and -75.9 dBc at 0.54 V per tone on I at tt, ss_cold and ff_hot, and at -76.0, -77.8 and -75.2 dBc 6 dB lower, so they moved -1.1, 4.1 and -0.7 dB for 6 dB of tone instead of 12. The model read -77.2, -76.7 and -77.6 dBc and -93.0 to -93.2 dBc, so the agreement figure failed by 15 to 18 dB | Products that do not move with the tones are not distortion. The chain's window is one period of 1 MHz (1 to 2 us) after 1 us of settling, and a settling tail in that window leaks into the 1 MHz bin, as it did in tia_im3 and in the stepped bench before their fixes. The level-independent floor, about -74 to -78 dBc, hides the chain's own third-order products, which the model puts at about -93 dBc at 0.27 V per tone | Open. The runs took 16,939 s of CPU (4,667 s wall with three corners side by side on a loaded machine). A longer settling time, or a two-period window with the tail fitted out as in the stepped bench, roughly doubles that. The comparison is therefore not made, and the model keeps the TIA's characteristic |
| make chain at commit 694e646 (doc/sweeps/chain.txt), with two periods of the tones after 1 us and the settling tail fitted out, read the same floor: -76.7, -74.0 and -75.6 dBc at the optimum level and -75.6, -78.3 and -74.8 dBc 6 dB under it at tt, ss_cold and ff_hot (19,365 s of CPU, 3,849 s wall) | Not a settling tail, since the window's two halves read the same products within 0.3 dB, and not the simulator's tolerance, since a scratch copy of the ss_cold half-level deck at reltol 1e-5 read -75.1 dBc at 1 MHz against -76.3 dBc at 1e-4. At 0.27 V per tone the products at 1, 7, 11 and 13 MHz all read -75 to -79 dBc, as third-order products of one size would, while at 0.54 V the cubic grows over them (11 MHz at -68.0 dBc). Their phase against the tones moves by 24 to 27 deg between the two levels at every corner, so a level-independent part and a cubic part add. The TIA alone, stepped through resistors, shows no such part (-93 dBc at the lower level). The cause inside the chain is not found | Open. At the optimum level the model meets the chain within 0.6, 2.7 and 2.0 dB, and 6 dB under it misses by 15 to 18 dB. The model keeps the TIA's characteristic, and the comparison is listed in signoff/pending |

## Output swing

The outputs sit at VOCM and swing about it. The headroom figure (tia_ac.vds_margin_v) is the worse of the operating point and the trough of a 4 MHz tone at 120 Ohm per side whose peak equals that of two tones at the optimum level (0.47 V per tone), with the 3 sigma offset. The outputs reach 0.33 V and 1.38 V at ss_cold in tia_im3 at the optimum level (0.53 V per tone) with the offset, and the figures per corner are in doc/running_drive.md.

## Open targets

These design targets are missed. Each attempt is listed with the figure it gave. Figures are from `signoff run signoff/eritia.toml` at commit 95e73ba, with the ota extracted, unless named.

| target | figure now | attempts |
|---|---|---|
| Output offset 3 sigma of 20 mV at tt | -45.5 to 50.2 mV (30 samples, signed, at commit ec4fab9) | The input pair sets most of it. A pair of four times the area read 29 mV of sigma against 55 mV (magnitudes) in an earlier design, and the pair of 896 um at l = 0.5 um, about twice the earlier area, took the 3 sigma figure from 76.6 to 50.2 mV |
| Gff admittance under 0.3 mS at 10 MHz | 0.46 mS at ss_cold, 0.27 mS at tt, 0.20 mS at ff_hot | Cc of 16 um read 0.21 mS and Cc of 12 um 0.20 mS at ss_cold, but 50.0 and 40.5 deg of DM margin at ff_hot (schematic). The 120 Ohm noise, which the admittance would raise, meets its targets |
| 10 dB gain margin on the positive common-mode loop through the virtual ground | Its peak return ratio reads -5.5 dB at ss_cold, -8.6 dB at tt and -10.5 dB at ff_hot | Load degeneration of 125 Ohm (from 162 Ohm) took ss_cold from -1.8 to -4.3 dB on the first compact drawing. The landed design read -6.4 dB at ss_cold |
| CM phase margin of 55 deg at the crossings | 54.0 deg at ff, 1.9 V, -40 C (56.7 deg worst at the locked corners), all in the CMFB loop | The drawing that shields every signal track with a supply lost about 13 deg of CMFB margin (70 to 57 deg), because CMO no longer couples into the outputs and the sense node carries 15 fF more. CMFB sense capacitors of 15 um (from 10 um) gave 59.3 to 59.5 deg, but 59.5 deg of DM margin at ff_hot, under its 60 deg target. Not adopted |
| Gain of 23.0 dB at every corner, crossings included | 23.38 dB at ff_hot; at ff, 1.7 V, 85 C with low passives 22.63 dB in make crossed-receiver at commit a99c616, not run again | As before: Ch of 3 pF, 200 um switches and both read 22.74, 22.96 and 23.09 dB at that crossing on the earlier design. Not adopted, because the wider switches load the LO drivers |
| No LO overlap and 24 % conduction at the skew crossings | 3.4 ps of overlap at sf, 1.7 V, -40 C, high passives (7.2 ps under mismatch), 23.7 % at fs, 1.7 V, -40 C under mismatch (make crossed at commit a99c616) | Not attempted. The LO drivers and mixer are unchanged, the targets are set at ss_cold and ff_hot, where they hold, and gain and image rejection hold at the skew corners |
| LO drivers' power of 8 mW | 11.6 mW for the four at tt | 17 sizings recorded under LO driver power |

## Drawn ota

Figures from `signoff sim signoff/eritia.toml tia_loop` (and tia_im3) at the named corner, on the extracted ota unless named.

| failure | cause | fix |
|---|---|---|
| The schematic's resistors of 0.35 and 1.41 um would not have matched the drawn ones (found in Magic's device table before the first LVS) | Magic names a res_high_po of those widths sky130_fd_pr__res_high_po_0p35 and _1p41 | The schematic uses the kit's fixed-width resistors, which the kit defines as the generic one at that width, so the simulation is unchanged |
| The first GDS failed DRC on 184 gate bars (li.5), 12 via2 and 12 via3 enclosures, and 12 capacitor spacings (capm.2b_a, capm.11) | The local interconnect on each gate bar was only as long as its contacts, the capacitor stubs ended 0.06 um past their vias, and the via stacks of the top plates sat 0.7 um below the capacitors | Gate bars 0.08 um longer at each end, capacitor stubs 0.3 um past their vias, and the capacitor rows' channels start 1.6 um below the plates. The next run had no error in either deck |
| `signoff extract` refused to run while the configuration named a joined netlist that did not exist yet | It checks every file that the configuration names | The joined netlist's path is a variable of signoff/ota.toml, emptied for the extraction (`-D merged=`) |
| Magic's netlist kept every finger as a device (568 in the ota), and the receiver bench ran past 21 minutes a corner, against its 25 minute limit and about 4 minutes on the schematic | ngspice's time grows with the device count | layout/merge.py joins parallel fingers (same model, length, gate, body and pair of diffusion nets) into one device with nf and the summed widths, areas and perimeters, and keeps every capacitor and resistor. signoff's pex check holds the joined netlist to the schematic and to Magic's capacitance. tia_loop at tt, ss_cold and ff_hot read 73.17, 65.61 and 60.33 deg on it against 73.18, 65.37 and 60.35 deg on Magic's own netlist (first drawing). On the present drawing at tt, tia_noise read 96.51 and 223.41 uV against 96.44 and 223.20 uV, tia_ac 11.789 MHz on both, and tia_im3 -83.655 and -69.303 dBc on both (`signoff sim ... -D merged=` each netlist) |
| First extraction: DM margin 60.35 deg at ff_hot against 64.2 deg on the schematic, 2 deg over the budget | 354 fF on each first-stage output against the schematic's 20 fF estimate. Removing all of it gave 69.9 deg; removing o1 to VSS alone 63.0, o1 to tail1 62.2, o1p to o1n 60.8. The pair's drain columns ran in metal 1 beside its source columns, o1p and o1n ran side by side in every channel and in the spine field, and every o1 track ran to a spine at the cell's edge | Drains of the pair and of the loads on local interconnect, the rows that hold o1 made neighbours (the pair's row and the resistor row drawn mirrored, so that their o1 terminals face the loads' row), spines of their own for o1p and o1n beside the pair's end, and 1.5 um of room on each side of their tracks and spines: 229 and 213 fF, 63.5 deg |
| VSS shields between every two signal tracks took the ff_hot margin from 60.35 to 59.78 deg | They moved o1's coupling to ground rather than removing it | Kept for the other nets, which the margin hardly sees; o1 gets room instead of shields |
| IM3 at 120 Ohm, 300 mV per tone, with the offset: -67.73 dBc at ff_hot against the -68 dBc target | The drawn second-stage outputs carry about 240 fF to VSS (the 55 um coupling capacitor's bottom plate and C2's own fringe) against the schematic's 166 fF estimate; removing o2's capacitance alone gave -68.40 dBc | C2 trimmed from 35 to 33 um for the extra load: -68.20 dBc at ff_hot, DM margin 77.2, 64.8 and 63.9 deg |

## Drawn mixer, LO driver and bias

Figures from each cell's own configuration (`signoff run signoff/CELL.toml`) at commit 2cb9a0a, db2c891 and 8b7f085, and from `signoff sim signoff/eritia.toml` at the named corner.

| failure | cause | fix |
|---|---|---|
| LVS refused every cell's schematic at first | The wire-load capacitors (cw_*) are ideal elements with no drawn counterpart | They are gone from the drawn cells' SPICE files, because the extraction carries the real wiring. The estimates between the cells stay in spice/eritia.spice, set from the floorplan |
| The mixer and the LO driver failed DRC at the end gates (li.3, licon.1, licon.8) | A 0.15 um gate is narrower than its 0.17 um contact, so the gate bar that Island draws leaves the outer contacts overhanging the poly | Each script carries the poly bar 0.135 um past the centres of its end fingers, and each dummy of the mixer has one tie run instead of two bars 0.11 um apart |
| The LO driver failed the implant spacings nsdm.1 and psdm.1 | Each island draws its implant with a 0.125 um margin, which leaves 0.35 um between islands 0.6 um apart | One implant box over each device row |
| The LO driver's first drawing put 51.5 fF on LO and 41 fF on stage3, against estimates of 10 and 11 fF | Metal 1 source strips ran beside every drain strip, with a gate stub at every source column | Sources rise to metal 2 from metal 1 pads at every third contact, and stubs sit at every other source column: 41.3 and 35.7 fF. Most of what is left is finger-to-finger coupling along the output devices' columns (23.1 fF of LO's is to VDD) |
| The four extracted LO drivers take 12.62 mW at tt (lo_match), over their 8 mW design budget and the schematic's 11.60 mW with its wire loads | The drawn cell carries 108 fF of wiring, mostly on stage3 and LO | Not met. The receive-mode power stays under its 32 mW target, and the budget is printed beside it (lo_power_mw) |
| The bias divider's walk took both segments at VOCM into its upper half | The script's chain search did not exclude the segments already taken | The lower chain excludes the upper chain's segments; tests/test_layout_bias.py checks both chains |
| Each extracted RF net carries 134 fF, against a 20 fF estimate | About 106 fF of it couples to the four baseband nets inside the switches, whose drain and source columns interleave | Kept. The conversion gain moved by under 0.05 dB. The image rejection fell from 102 dB to 72.9 to 77.4 dB with the drawn mixer, against the 30 dB row |
| BBIN and BBQN take about 0.27 fF more from the LO lines than BBIP and BBQP | The LO lines cross only the bottom baseband channel of the mixer | Kept, because carrying them up through the top channel would put LO beside the other two baseband nets |
| With the four cells extracted (`make signoff` at commit 7191447), the untrimmed offset read -57.3 to 56.4 mV at 3 sigma of 30 samples at tt, against -45.5 to 50.2 mV with the mixer, LO drivers and bias as schematics (commit 514c03a) | Not isolated. The ota is the same drawing in both runs. The extracted bias and LO drivers bring other device lists, so the same seeds give other samples, and 3 sigma of 30 samples carries a sampling spread of about 13 % | Recorded. The row is a stretch row, missed in both runs against 20 mV. Every other figure of eritia moved by less than a tenth of its margin, apart from the image rejection above |
| The mirrors' joined netlist gives two unit devices of one output a single mismatch draw | layout/merge.py joins parallel devices on the same nets, such as xnpi1 and xnpi2 | No row runs mismatch on the bias today. lo_match keeps a draw for each driver, because each is its own instance |

## Model

| failure | cause | fix |
|---|---|---|
| The first model record gave an S/(N+D) of 0 dB and 388 mV of noise | The spectrum split took products on multiples of the 2 MHz tone spacing, so both tones counted as noise | Products sit on multiples of the greatest common divisor of the tone bins (1 MHz) |
| Tones read 30 % low in the printed optimum level | The split returned rms amplitudes | Peak amplitudes |
| Icarus and Verilator drew different uniform numbers from the same generator state | Icarus's $itor takes 32 bits, so the 53-bit mantissa was truncated | The 53-bit mantissa enters the real expression as a vector, with no system function. The records now differ by about 1 pV |
| Prewarping the bilinear transform at the fitted pole pair (70 MHz, q 0.15) would have put the 10.6 MHz pole at about 18 MHz | With an overdamped pair the two real poles lie far from w0, and the warp is exact only at w0 | The transform is exact at 5 MHz, the tone of the gain check. The model's gain matches the fitted transimpedance there to 1e-6 dB (tests/test_model.py) |
| A hard clip fitted to the stepped two-tone landed at 1.14 V, past every level, and the model read -67 dBc of distortion at 0.36 V per tone where the TIA reads -61 dBc | The TIA never clips hard in the tested range. Its products grow faster than a cubic from about 0.2 V per tone, as one output nears the edge of the output NMOS's saturation, and even-order products from the offset grow 2 dB per dB | A fifth-order characteristic about the offset point, fitted to the odd- and even-order product power at 13 levels up to 0.5 V per tone, within 1.0 to 1.4 dB at every corner. A symmetric soft limiter (odd-order products 3 to 7 dB off) and a limiter on each output's low side (odd-order products up to 7 dB high at low levels) were tried first |
| The products at 1 and 7 MHz differ by up to 8 dB at 120 Ohm, which a memoryless model cannot give | The loop gain falls between 3 and 7 MHz | Each order is fitted to the power of its products together, so the total in band is kept |
| Product power alone left the signs of a2 with a4 and of a3 with a5 free | Flipping both terms of one parity gives the same power | The signs come from the phase of the larger product at 150 mV per tone against the tones (compressive a3 at every corner) |
| The fit first missed its own synthetic coefficients by 0.13 dB | It compared the model at the compressed output tone with records made at the linear level | Each step's nominal level is its small-signal output, and the model takes that as its linear input |
| The fit chased even-order products 20 to 30 dB under the odd ones at the lowest levels (8 to 15 dB of misfit in the fault trials below) | Every residual was a ratio in dB | An order 20 dB under the other at its level carries little weight (a floor at 1 % of the level's product power) |
| The first planted model fault, the output PMOS at twice the second-stage load instead of six times, raised the optimum SNDR at ff_hot from 59.9 to 60.2 dB | The output stage at a third of its current removed most of the even-order products | Not kept |
| The output NMOS at a quarter of its width raised the optimum SNDR by 1.2 to 1.5 dB, but left the CMFB loop with 24 dB of gain at 1 kHz and never settled in start-up | The outputs no longer reach VCM, which leaves more room below | Not adopted as a design change, and not kept as a fault |
| With the outputs at VDD/2 the third-order products at the lowest stepped levels moved 1.36 to 1.37 dB per dB of tone at tt and ss_hot_high, so the model bench gave no figure | A slow settling tail of a few uV across the 1 us window leaked into the 1 MHz bin of the FFT, where the product is about 0.2 uV at 75 mV per tone | The deck saves two periods of the tones (4 to 6 us), and their harmonics are fitted together with a cubic in time that takes the tail. The products then move 2.02 to 2.03 dB per dB at tt, ss_hot_high, ss_hot_low and ff_hot_low_1v7 |
| The 500 Ohm optimum at ss_hot_low lay at 510 mV per tone, past the highest stepped level | The outputs at VDD/2 have room beyond 0.5 V per tone | Levels at 0.3 to 0.71 V per tone, 13 in all (the levels between 0.25 and 0.5 V were respaced at 50 mV) |
| The fifth-order characteristic missed the stepped products by 3.1 to 3.3 dB at ss_hot_high, ss_hot_low and ff_hot_low_1v7 with the outputs at VCMI, and by 2.0 to 2.8 dB at tt and ss_hot_high with the outputs at VDD/2 | One polynomial cannot follow the products both at low levels and where an output nears the edge of saturation | A cubic about the offset point with up to three knots a side at quarters of the widest linear output, started from a least-squares fit of the stepped waveforms against their linear output and then fitted to the product power. It meets the products within 0.29 to 0.46 dB at those four corners, with three knots a side at each |
| The least-squares fit of the waveforms alone missed the product power by 2.7 to 11 dB | The memoryless curve that best matches the waveforms averages the products on either side of the tones, which the TIA's memory turns apart | That fit only starts the fit to product power, and it fixes the signs of a2 and a3 |
| The first-stage tail at a third of its width moved the optimum SNDR only to 58.6 dB at ff_hot | The noise rose by 30 %, and the SNDR moves by about two thirds of that in dB | The planted fault draws the tail at a tenth of its width (tests/faults/tail_tenth.patch): 43.5, 43.2 and 44.1 dB |
| The planted tail fault (tail at a tenth of its width) gave no model figure once the outputs sat at VDD/2, so signoff could not count it as caught | The starved OTA's input at 5 MHz reads -47.4 + 91.9j Ohm, a negative resistance that the bench's mixer network refuses. With that check relaxed on a scratch copy, the transimpedance then missed the two-pole form by 1.78 dB against the bench's 0.5 dB bound. At a fifth of the width the input reads -4.2 + 17.0j Ohm. Neither check is loosened in the project | Open, listed in signoff/pending. Other slips were run on the schematic at tt (`signoff sim signoff/eritia.toml model --schematic` on patched copies of commit 95e73ba): the input pair at a tenth of its width read 62.8 dB (noise 365 uV), the second CMFB sense resistor on OUTP 60.9 dB, and the sense resistor and capacitor both on OUTP 60.8 dB at tt and ff_hot. Each stays over the row's 58 dB, because the design now holds 67.6 to 68.5 dB |
| The tail fault still gave no model figure after two checks were relaxed on a scratch copy (commit 694e646, schematic, tt) | With the lossy-inductance check and the two-pole bound both lifted, the noise shape missed the .noise density at 120 Ohm by 5.7 dB. The model drives the open transimpedance with a Norton current, which holds while the virtual ground is small against the source. The starved OTA's input reaches -252 + 484j Ohm at 10 MHz, so the 120 Ohm response and its noise follow another shape. A transimpedance with a third pole fits the open response within 0.36 dB, but only with a pole pair of Q 35 at 12.9 MHz. tia_loop on the same copy finds the common-mode loop at -85 dB at 1 kHz, never crossing 0 dB, so the starved tail leaves the CMFB without control. The stepped deck alone, with the .noise total at 120 Ohm, reads its best S/(N+D) as 40.2 dB at 75 mV per tone, with S/D of 24 to 43 dB over the levels | Open. The fault leaves no working amplifier for the model to represent, and every analog bench refuses the copy rather than reading it. The model keeps its checks, and the fault stays listed in signoff/pending |

## Benches

| failure | cause | fix |
|---|---|---|
| Receiver power not printed | The supply voltage was taken in the operating-point plot and used after the transient | Taken from the transient plot |
| `make` exited with an error although the receiver converted | `signoff sim` exits 1 while the model row is not measured | The main job succeeded when the receiver printed its gain and image rejection. Now that the model rows are measured, it also fails whenever `signoff sim` does |
| tia_im3 read -51.6 dBc at 120 Ohm, and the product stayed there when the tones fell 10 dB | Its 2 to 3 us window began 1.7 time constants of the 10 nF source coupling after the tones started, so the 1 MHz bin held the coupling's decay | The source follows VCM through an E source with no coupling capacitor, the window is 4 to 5 us (the slowest network, the output-stage gate bias, has a 0.4 us time constant), and every level is run again 6 dB lower. A product that moves less than 9 dB gives no figure. A 9 to 10 us window read within 0.25 dB at tt |
| Every half-level IM3 record carried a DC offset | ngspice's `vector(6)` holds 0 to 5, not zeros, so the offset switch of most cases was on | `0 * vector(6)` |
| tia_offset's 3 sigma figure was taken over magnitudes | The deck printed abs() of the offset | The signed offset is printed; 3 sigma at tt rose from 104.6 to 122.6 mV |
| gff_y10_ms and vds_margin_v would break once the ota is extracted | One read a capacitor instance and nets inside the ota, the other device names | The tia brings Gff's outputs out (FFP, FFN), and tia_loop reads their current through 0 V probes. The headroom figure takes every ota device that carries current, so extracted dummies are left out. Reading the port current counts the output capacitors' bottom plates, 0.184 mS at tt against 0.176 mS before |
| The receiver's gain read about 0.1 dB high and its image rejection 64 dB | The operating point was taken with every switch off, so the RF coupling capacitors charged to VCM through Rf (about 0.25 us) after the LO started, inside the 0.4 to 0.6 us window | Phase 0 of the bench clock starts high, so the operating point already joins the RF nodes to VCM. A 1.2 us run of the same deck at tt read 24.042, 24.041, 24.041 and 24.040 dB in windows ending at 0.6, 0.8, 1.0 and 1.2 us, and the image rejection 94 to 114 dB, so the 0.4 to 0.6 us window stays |
| A receiver source with no 905 MHz tone still gave a gain (259 dB was seen) | Only an exactly zero RF bin was refused | The RF bin must hold half of the source's power, else gain and image rejection are not printed |
| A scratch copy of the lo_match deck read every conduction window 1.1 ps narrower than signoff's run of the same deck | signoff starts ngspice with its own .spiceinit, which sets ngbehavior=hsa | Scratch decks are run beside a copy of that .spiceinit from the run folder |

## Cancel mode

| failure | cause | fix |
|---|---|---|
| With the vm in place, the receiver's 0.6 us transient took 35.4 minutes of CPU at tt, against about 10.5 minutes without it | The first vm held 310 MOS (a transmission gate on every selector input, a four-stage vm_lo) and 62 resistors, more than twice the 120 MOS of the rest of the circuit. A 40 ns scratch run took the same 10,700 time points with and without the vm, in 141 s against 45.6 s, so the cost is device evaluation, not time steps | The selectors pass the LO through lvt PMOS alone (a gate net then falls to the PMOS threshold, which leaves its switches off at VCMI), and vm_lo is a NAND and one driver. The vm holds 214 MOS, and the 40 ns run takes 81.6 s |
| A vm of 31 unit slices, each holding its resistors and its eight switches, would put 248 switches in every whole-circuit transient | One cell per unit slice | A vm_slice holds the switches of a group's slices, one device of the group's width at each position (40 switches in all), and the 62 resistors stay separate instances in vm, because a subcircuit cannot repeat an instance by parameter and copies made with m share one mismatch draw |
| `.option bypass=1` left the 40 ns scratch run as slow (151 s) and moved VCMI to 0.02 V | The bypass tolerances let the operating point settle far from the real one | Not used |
| vm_block's group currents missed the baseband current by 94 % | ngspice's BSIM4 `[id]` reads the magnitude of the channel current when a switch conducts from source to drain, so the switch currents were rectified | Each switch current takes the sign of its VDS, read from the slice's resistor node and the held baseband node. The groups then add up to the held nodes' current within the bench's 2 % check |
| vm_block's device currents were missing from its records | `reset` after `alterparam` drops the save list, so ngspice saved every node and no device current | The saves follow each `reset` |
| wrdata refused vm_block's vectors as being of different lengths | A vector named `i` | Renamed to itotal and qtotal |
| vm_block's group error read 0.18 units at ss_cold, with group 0 10 % short | The selectors' pass devices scaled with the group, but each gate net's line holds 2 fF that does not, and with lvt PMOS at ss_cold a gate net's time constant is near 80 ps, so the smallest groups conducted for less of the pulse | Pass devices of 1 um a slice plus 0.35 um: 0.087 units at ss_cold, with group 0 within 2.4 % |
| Pass devices of 3 um a slice made it worse, 1.06 units at ss_cold | Each line driver then saw about 1 pF, so the VL pulses no longer reached the supply at ss_cold and every gate net's conduction hung on its own time constant | Back to 1 um a slice |
| vm_cancel's first placement landed 3.35 units from the cell centre at tt, and read 14.3 dB | The held-node blocks hold the baseband at 10 Ohm, where the TIA's input at 5 MHz is a few ohms and inductive, and the mixer's current depends on it while the vm's, from about 2 kOhm, does not | The bench scales the blocks' ratio by 0.871 + 0.074j, found by its complement pair at tt. The tone then lands 0.11, 0.50 and 0.59 units off at tt, ss_cold and ff_hot, so the factor does not carry over the corners, and the placement stays open in signoff/pending |
| With the placement factor from tt, vm_cancel's tone landed 0.36 and 0.57 units from the cell centre at ss_cold and ff_hot (`signoff sim signoff/eritia.toml vm_cancel` at commit fa5791b), and where it landed it was cancelled by 26.83 and 27.15 dB, against 26.45 and 25.79 dB for a tone at the centre | The whole circuit scales a group at phase 0 or 2, which drives the path that the mixer is joining to the RF port, apart from one at phase 1 or 3, whose path the mixer leaves open. The two axes read 1.07, 1.54 and 0.69 dB apart at tt, ss_cold and ff_hot (axis_ratio_db). With the RF source at 5 kOhm per side instead of 50 Ohm (a scratch copy at tt) they read 0.60 dB apart, so the path back to the RF source takes about half of the difference; the rest was not traced | vm_cancel runs the code, its complement and the code turned a quarter in one transient, solves each axis's factor from the measured vectors and vm_block's groups, and takes the cancellation of a tone at the centre of the cell that they draw. Where the tone landed is printed beside it. At ff_hot, a second run with the tone placed at the centre that the first run worked out landed 0.036 units off and was cancelled by 25.78 dB, against the first run's 25.79 dB |
| A 0.6 us cancel-mode transient took 28 to 32 minutes of CPU at tt | The vm switches in the cancel mode | The receiver and vm_cancel take 0.4 us. A receive-mode run from time zero read the gain within 0.014 % at tt and 0.024 % at ss_cold in a window starting at 0.2 us against one at 0.4 us, and the image rejection within its own spread of about 1.5 dB between windows. A cancel-mode run read the residual within 0.16 % |
| The clean-clone CI run took 61.9 minutes on 8 cores at commit 7a2fdd7, against 30 | Every whole-circuit transient holds the vm's 214 MOS beside the rest's 120, the cancel mode switches them, and eritia's and the mixer's receivers and vm_cancel's pairs make twelve such transients. The eritia configuration's rows took 3,246 s and the mixer's 2,622 s of wall time, side by side | The transients were cut from 0.6 to 0.4 us, and the selectors from 310 to 214 MOS. A later run of the same design took 30.4 minutes, and the rest is in CI time below |
| The testbench failed every load with VMEN high | Icarus's `$isunknown` returned 1 on a fully known concatenation of SEL and VMEN | Each output bit is compared with `!==` |
| The reset test could miss the reset at time 0 | A register sees no edge when RSTN starts low by declaration, and a blocking assignment at time 0 races the always blocks | RSTN is driven low by a nonblocking assignment at time 0 |

## CI time

The figures in this section are the ngspice processes' own CPU time, which every deck writes as its last step (measure/cputime.py), taken under the load named.

| failure | cause | fix |
|---|---|---|
| A clean clone took 30.4 minutes on 8 cores and 181 core-minutes, before the logic flow, the vm in the model and the drawn vm | Six receive-length whole-circuit transients (eritia's and the mixer's receivers) and six cancel-mode ones, each with the vm's 214 MOS, and the receivers' model blocks in both configurations | The steps below. The clean-clone figures that they reach are in doc/ci_time.md |
| The vm nearly doubles the cost of every whole-circuit time point, although it is off in the receive mode | 40 ns of the receiver at tt took 67.5 s with the vm, 31.4 s with only its switches and resistors, and 63.2 s with only its selectors and vm_lo (one run at a time beside three others). The 174 MOS of the selectors and vm_lo, static in the receive mode, cost what the rest of the circuit does, device for device | Not changed. The select inverters could go only if vm_ctrl gave active-low selects, and the hold devices only if the receive mode left the gate nets at the PMOS threshold, and the ports and the receive mode are set that way |
| 40 ns of one deck took 28.3 s of CPU alone, about 30 s each with four copies running, and about 37 s each with eight | The cores share the machine's caches and memory | The record counts CPU under CI's own load, and the configurations run side by side, so that load is part of the budget |
| The default solver took 1,128 s for 0.6 us of the receiver at tt, KLU 952 s | Sparse factorisation | `.option klu` in every transient deck that CI runs, after doc/sweeps/klu.txt showed the same rows with and without it. A 0.6 us run of the receiver read the same time points and the same gain, power and image rejection to the fourth decimal in every window. tia_noise, tia_loop and the model's tia_small keep the default solver, because KLU breaks .noise |
| The receiver's FFT needed a whole 200 ns period of the 5 MHz tone after 200 ns of settling | A rectangular FFT reads a tone only over whole periods | A least-squares fit at the known frequencies (the tone, its second harmonic and the LO's first four harmonics with their sidebands) on absolute time reads 100 ns. A receiver cut to 0.2 us read 58 to 79 dB of image rejection, against 72 to 86 dB later in the same runs, because the image settles later than the gain. The receiver runs 0.25 us (150 ns of settling), and the mixer's chain, which reads its gain alone, 0.2 us (100 ns). The record from time zero at commit b74f1f9 (doc/sweeps/settling.txt) puts the gain within 0.02 dB of its final value after 60 to 100 ns at the locked corners, and the image rejection no more than 2 dB under the record's last third after 115 to 125 ns. A third harmonic in the basis left it too close to singular over 100 ns, and a 75 ns window let an unfitted spur move the gain by 0.05 dB |
| A fit over 50 ns with the LO's sidebands in the basis read a spur at 520 MHz 23 dB high | 895, 900 and 905 MHz are nearly parallel over 50 ns | vm_cancel fits the tone alone over 30 ns, which reads each code's output within 0.2 % of the largest one at every locked corner. That is too coarse for the vm's image (the first runs read -55 to -61 dBc), so vm_cancel no longer prints it, and the image stays vm_block's |
| vm_cancel's ff_hot run started 8.5 minutes after the others in the first full run, and eritia took 28.6 minutes | signoff starts a configuration's runs in the order of its rows, so vm_cancel, the longest, followed every other locked row's, and with 8 jobs the receivers and the model held the slots | eritia runs with 9 jobs and the drawn cells' configurations with 2 each (Makefile), and vm_cancel's simulations run at a higher priority than the rest, so that they start at once and are not held back |
| tia_im3 at the twelve supply and temperature crossings took 9 core-minutes | Each run stepped all eight cases, the 120 Ohm ones with the offset included, though only the 500 Ohm figure has a row there | The 120 Ohm cases are a bench of their own (tia_im3_120) from the same deck body (benches/tia_im3.inc), run at the locked corners only |
| The tests took 131 s before the sign-off started | They ran first | They run beside the sign-off, and the drawn cells are extracted four at a time |

Full runs of `make test`, the tests beside the sign-off. The first four ran in the working copy with its virtual environment in place, on the host where the CI time was cut; the last is the clean-clone `.ci/run` named in the README's results, on a host that takes about half the CPU per time point (0.6 us of the receiver at tt with KLU took 952 s on the first and 458 s on the second, in make settling at commit b74f1f9 beside make klu).

| commit | what changed | wall, min | ngspice CPU, core-min |
|---|---|---|---|
| fa5791b | KLU, the fit windows, the mixer's chain without the vm, vm_cancel in one transient | 25.3 | 126.4 |
| a14ce72 | vm_cancel in 0.32 us, the drawn cells' configurations at a lower priority (the tests failed when niced) | 24.9 | 144.9 |
| 874d96f | eritia with 16 jobs, vm_cancel's transient ahead of the others | 27.5 | 158.9 |
| b0ef19d | vm_cancel in 0.28 us, eritia with 9 jobs and the cells with 2 | 23.9 | 138.8 |
| 2e89eb6 | tia_loop with the LO drivers, mixer and vm on the virtual grounds (5.5 core-minutes for its 15 runs in eritia, about three times the TIA alone's), Ch 1.15 pF; second host, clean clone | 10.8 | 53.5 |

The 20 minutes and 120 core-minutes aimed at are met on the second host and were not met on the first, where the cost lies in the vm's static selectors (above). The CI time stays in signoff/pending until it holds on such a host too.

## Earlier runs

The README's results once came from `make signoff` at commit 7191447, before the vm, and from the clean-clone CI run at commit 7a2fdd7, with the vm in place and 0.4 us receive transients read by an FFT over their last 0.2 us. The cancel mode's figures came from `signoff sim` at commit 7c4ebf2, with the code and its complement in two transients and the tone placed by one factor found at tt. The TIA's own figures have not changed since.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| conversion gain, dB | 24.29 | 24.63 | 23.36 | 7a2fdd7 |
| image rejection, dB | 78.4 | 79.6 | 76.9 | 7a2fdd7 |
| power, mW | 30.70 | | | 7a2fdd7 |
| model gain error, dB | 0.17 | 0.22 | 0.16 | 7a2fdd7 |
| image rejection under 30 mismatch samples, 3 sigma, dB | 40.9 | | | 7a2fdd7 (lo_match in eritia, the mixer extracted) |
| cancellation where the tone landed, dB | 25.95 | 26.57 | 27.28 | 7c4ebf2 |
| where it landed, units from the centre | 0.11 | 0.50 | 0.59 | 7c4ebf2 |
| the vm's image in the whole circuit, dBc | -80.8 | -79.4 | -82.3 | 7c4ebf2 |

## Measurement code

| failure | cause | fix |
|---|---|---|
| wrdata files refused for repeated times | The default digits cannot resolve femtosecond steps at breakpoints | `set numdgt=15` before every wrdata |
| The im3 window check failed on a good record | ngspice saves from its first step past tstart | One step of lateness is allowed and extrapolated |
| A cubic spline rang by 85 mV | Two points a femtosecond apart | Points closer than 1e-3 of the median step are dropped before the fit |
| IM3 floor of -71 dBc from linear resampling of 5 ns steps | Interpolation error | Cubic spline, floor -128 dBc |
| A loop past -180 degrees at its crossing read a positive margin | Phase wrapped to (-180, 180] | Phase unwrapped from the lowest frequency |
