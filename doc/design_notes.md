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
| Four LO drivers take 12.7 mW at tt against an 8 mW budget | The switch gates alone take 4.1 mW, and a 30 ps rise at ss_cold needs the 200 um output pfet | Kept for the first cut, since the 40 mW limit holds. A 10.6 mW variant gave a 32.4 ps rise at ss_cold. |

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
| Gff admittance 0.36 mS at ss_cold, over the 0.3 mS target | High R and C move Gff's high-pass corners down | Open, a design target and not a row |
| The open-input DM margin voided every tia_loop figure under the planted fault | The loop script exited with an error on a design figure, and signoff treats a post that fails as a crash | The open-input margin is printed as read and named on stderr; only missing or garbled records fail the script |

## Benches

| failure | cause | fix |
|---|---|---|
| Receiver power not printed | The supply voltage was taken in the operating-point plot and used after the transient | Taken from the transient plot |
| `make` exited with an error although the receiver converted | `signoff sim` exits 1 while the model row is not measured | The main job succeeds when the receiver prints its gain and image rejection, and fails otherwise |
| tia_im3 read -51.6 dBc at 120 Ohm, and the product stayed there when the tones fell 10 dB | Its 2 to 3 us window began 1.7 time constants of the 10 nF source coupling after the tones started, so the 1 MHz bin held the coupling's decay | The source follows VCM through an E source with no coupling capacitor, the window is 4 to 5 us (the slowest network, the output-stage gate bias, has a 0.4 us time constant), and every level is run again 6 dB lower. A product that moves less than 9 dB gives no figure. A 9 to 10 us window read within 0.25 dB at tt |
| Every half-level IM3 record carried a DC offset | ngspice's `vector(6)` holds 0 to 5, not zeros, so the offset switch of most cases was on | `0 * vector(6)` |
| tia_offset's 3 sigma figure was taken over magnitudes | The deck printed abs() of the offset | The signed offset is printed; 3 sigma at tt rose from 104.6 to 122.6 mV |
| gff_y10_ms and vds_margin_v would break once the ota is extracted | One read a capacitor instance and nets inside the ota, the other device names | The tia brings Gff's outputs out (FFP, FFN), and tia_loop reads their current through 0 V probes. The headroom figure takes every ota device that carries current, so extracted dummies are left out. Reading the port current counts the output capacitors' bottom plates, 0.184 mS at tt against 0.176 mS before |
| The receiver's gain read about 0.1 dB high and its image rejection 64 dB | The operating point was taken with every switch off, so the RF coupling capacitors charged to VCM through Rf (about 0.25 us) after the LO started, inside the 0.4 to 0.6 us window | Phase 0 of the bench clock starts high, so the operating point already joins the RF nodes to VCM. A 1.2 us run of the same deck at tt read 24.042, 24.041, 24.041 and 24.040 dB in windows ending at 0.6, 0.8, 1.0 and 1.2 us, and the image rejection 94 to 114 dB, so the 0.4 to 0.6 us window stays |
| A receiver source with no 905 MHz tone still gave a gain (259 dB was seen) | Only an exactly zero RF bin was refused | The RF bin must hold half of the source's power, else gain and image rejection are not printed |

## Measurement code

| failure | cause | fix |
|---|---|---|
| wrdata files refused for repeated times | The default digits cannot resolve femtosecond steps at breakpoints | `set numdgt=15` before every wrdata |
| The im3 window check failed on a good record | ngspice saves from its first step past tstart | One step of lateness is allowed and extrapolated |
| A cubic spline rang by 85 mV | Two points a femtosecond apart | Points closer than 1e-3 of the median step are dropped before the fit |
| IM3 floor of -71 dBc from linear resampling of 5 ns steps | Interpolation error | Cubic spline, floor -128 dBc |
| A loop past -180 degrees at its crossing read a positive margin | Phase wrapped to (-180, 180] | Phase unwrapped from the lowest frequency |
