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
| A scratch copy of the lo_match deck read every conduction window 1.1 ps narrower than signoff's run of the same deck | signoff starts ngspice with its own .spiceinit, which sets ngbehavior=hsa | Scratch decks are run beside a copy of that .spiceinit from the run folder |

## Measurement code

| failure | cause | fix |
|---|---|---|
| wrdata files refused for repeated times | The default digits cannot resolve femtosecond steps at breakpoints | `set numdgt=15` before every wrdata |
| The im3 window check failed on a good record | ngspice saves from its first step past tstart | One step of lateness is allowed and extrapolated |
| A cubic spline rang by 85 mV | Two points a femtosecond apart | Points closer than 1e-3 of the median step are dropped before the fit |
| IM3 floor of -71 dBc from linear resampling of 5 ns steps | Interpolation error | Cubic spline, floor -128 dBc |
| A loop past -180 degrees at its crossing read a positive margin | Phase wrapped to (-180, 180] | Phase unwrapped from the lowest frequency |
