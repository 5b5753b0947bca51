# KOHO-TICK datasheet

KOHO-TICK is a 32.768 kHz RC relaxation oscillator for the sleep timer of a wearable patch, built on IHP SG13G2 at 1.2 V from the PDK's low-voltage devices, rppd and rhigh resistors and cap_cmim capacitors. One comparator watches a charging capacitor against the voltage that the bias current develops across a resistor. Two capacitors take turns, and the comparator inputs swap at every phase, so the comparator offset lengthens one phase and shortens the next by the same time and cancels in the period. The architecture follows Paidimarri et al., "A 120nW 18.5kHz RC oscillator with comparator offset cancellation for ±0.25% temperature stability" (ISSCC 2013, paper 10.7).

## Design

```
             VBP (PTAT)
  kt_bias -----------------------------+-------------------------+
     | IREF                            |                         |
  kt_mirrors                           v                         |
   IR   IC1   IC2      V1   +--------+    +------------+    +---------+
    |    |     |   S1,S3 -->| kt_cmp |--->| kt_schmitt |--->| kt_ctrl |--> CLK, RDY
    R    C1    C2  S2,S4 -->|        |    +------------+    +----+----+
         S5    S6      V2   +--------+                           |
                                                                 |
     PA PB RA RB to kt_switches, T0..T2 to kt_rarray, TRIM4..TRIM0 to kt_carray
```

In phase A the comparator compares C1 with the resistor voltage V_R while C2 is held at ground. When C1 reaches V_R the comparator output rises, the switches swap the comparator inputs and release C2, and C1 is reset. Phase B ends when C2 reaches V_R. The Schmitt trigger output is the phase itself, so no flip-flop sits in the loop. Each phase lasts C·(V_R ± V_os)/I_C + t_d, and the period is

T = 2RC·(I_R/I_C) + 2t_d,

where V_os is the comparator offset, which enters the two phases with opposite signs, and t_d the delay of the comparator, the Schmitt trigger and the switch drivers. The mismatch between the two charging mirrors cancels to first order in the same way. What remains is the ratio of the mean charging current to the resistor current, which is set by mirror matching.

| block | content | current at tt (bias bench and design) |
|---|---|---|
| kt_bias | subthreshold beta multiplier (K = 8) with start-up assist and power-down, BGOOD once the bias current flows | 21.4 nA bias, 11.0 nA reference |
| kt_mirrors | one common-centroid array of PMOS units of L = 80 µm (eight 10 µm devices in series) for the reference, I_R, I_C1 and I_C2 | 3 × 42 nA out |
| kt_cmp | PMOS-input two-stage comparator in subthreshold, first-stage swing limited to about 0.1 V, biased from VBP | 60 + 40 nA by design |
| kt_schmitt | six-transistor Schmitt trigger | dynamic only |
| kt_switches | S1 to S6, NMOS | none |
| kt_rarray | rppd and rhigh string with three coarse segments | none |
| kt_carray | cap_cmim base plus five binary trim capacitors, one array each for C1 and C2 | none |
| kt_ctrl | run control, release of C1 once the bias runs, break-before-make drivers, coarse trim decoding and the ready latch, 20 sg13g2_stdcell cells with 132 transistors | dynamic and leakage |

### Why 1.2 V and 32.768 kHz

The oscillator runs from the 1.2 V core supply of the patch, so it needs no level shifter or regulator of its own, and the low-voltage devices leave 0.68 V across the mirrors with V_R at its highest (0.40 V at the slowest code and 70 °C). A lower supply would not hold the mirrors and the comparator tail in saturation at 1.08 V. 32.768 kHz is the frequency of the watch crystal that the timer replaces. A 15-bit divider gives exactly one second, so the firmware of the patch keeps its time base.

### Hysteresis from long weak devices

The kit has a single threshold voltage for its low-voltage devices, so the hysteresis of the Schmitt trigger cannot come from a low-threshold feedback pair. It comes instead from the feedback devices' strength. The two feedback devices (XMP3, XMN3) are 0.15 µm wide and 8 µm long, sixteen times the length of the inverting stack's devices, which gives about 40 mV of hysteresis at tt. The hysteresis only has to reject the noise on the slow comparator output. A larger one would add delay, because the comparator output slews at its tail current.

### Resistor pairing

R is mostly rppd, whose first-order temperature coefficient is +170 ppm/K, with a short series piece of rhigh at −2300 ppm/K. The fraction of rhigh that nulls the first-order coefficient is 170/(170 + 2300) = 6.9% from these figures. Every part of the string keeps 7.15% of its resistance in rhigh (doc/trim.md gives the lengths), and the bias resistor R_s keeps 7%. Because every coarse segment has the same split, the trim scales both materials together and the temperature coefficient of R does not change with the code. The bias current itself does not enter the period, because the period depends on R·C·(I_R/I_C).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| EN | input | high runs the oscillator. A fall stops it at the end of the next phase B (of the present one, if EN falls in phase B), or at once while the bias is not yet running |
| TRIM6 to TRIM0 | input | static trim code, 0 fastest. TRIM6 and TRIM5 select 0 to 3 coarse resistor segments, and TRIM4 to TRIM0 add binary capacitor steps to both capacitor arrays |
| CLK | output | the phase, buffered, high in phase B. Before RDY rises it can carry pulses shorter than a phase, so use CLK only while RDY is high. It stays low while EN is low |
| RDY | output | the clock enable, buffered. It rises with the first whole phase once the bias runs, changes only while CLK is low, falls at the stop, and falls at once if the bias fails |

## Operation

Set the trim code on TRIM6 to TRIM0 and raise EN. The bias starts, and once its current flows (BGOOD inside the core) C1 is released, RDY rises, and the first phase A runs whole. Before RDY rises, CLK can carry short pulses while the bias starts and while the supply ramps with EN high. The period is within 1% of its final value from the third period at every corner, so if you need a settled period, count CLK periods in your clock controller after RDY rises. While RDY is high, CLK carries no pulse shorter than one phase, and RDY changes only while CLK is low, so gate CLK with RDY.

When EN falls, the core runs to the end of the next phase B (of the present one, if EN falls in phase B) and stops there, and RUN, CLK and RDY fall with that phase's end. Stopping only at the end of phase B avoids a race with a swap that the comparator has already begun. With EN low the bias is off, both capacitors are held at ground, and CLK and RDY are low, also while the supply ramps. If the bias fails in a supply dip, RDY falls at once and both capacitors are held until the bias returns. Use CLK again once RDY has risen.

To trim, measure the CLK frequency at 27 °C and 1.2 V against a reference and choose the code that puts it within ±0.5% of 32.768 kHz. Each code step changes the frequency by at most 0.6%, and the codes cover at least 30% above and below the frequency at code 53. The code is kept for the whole temperature range.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | °C |
| trim code | 0 | 53 | 127 | |

## Electrical characteristics

The figures below come from `signoff run signoff/koho_tick.toml` in the clean-clone CI run of commit f43d1c0, from build/signoff/koho_tick/spec/values.csv and the benches' own logs. The commits after it change documents and signoff/pending only. "Extracted core" means that the comparator, the Schmitt trigger and the mirror bank are simulated from their extracted layouts (capacitance only) and the bias, switches, arrays and logic from their schematics with estimated wire loads. The corners are tt (tt, 1.2 V, 27 °C, typical passives), ss_cold (ss, 1.08 V, 0 °C, wcs passives) and ff_hot (ff, 1.32 V, 70 °C, bcs passives). Limits are the specification's. A row with one figure is taken at tt only.

| parameter | condition | limit | tt | ss_cold | ff_hot | unit | source |
|---|---|---|---|---|---|---|---|
| frequency, code 53 | corner conditions | 31.785 to 33.751 at tt, 22.938 to 42.598 at every corner | 32.771 | 26.827 | 40.755 | kHz | extracted core |
| trimmed code | 27 °C, 1.2 V, corner process and passives | | 53 | 13 | 98 | | extracted core |
| frequency at the trimmed code | 27 °C, 1.2 V | within ±0.5% of 32.768 | 32.771 | 32.791 | 32.730 | kHz | extracted core |
| frequency change, 0 to 70 °C | trimmed code, 1.2 V, largest change from 27 °C | at most 1.5 (stretch 0.5) | 0.163 | 0.227 | 0.276 | % | extracted core |
| supply sensitivity | code 53, 1.08 V to 1.32 V | at most 2 | 0.192 | 0.221 | 0.672 | %/V | extracted core |
| comparator plus Schmitt trigger delay | worse edge, crossing levels 0.19 to 0.40 V, with the top level's wire loads on CMPOUT and CMP | at most 300 | 197.8 | 256.4 | 153.0 | ns | comparator, Schmitt trigger and mirror bank extracted |
| start-up from EN | CLK periods until every later period is within 1% of the final one | at most 20 | 1.66 | 2.31 | 1.11 | periods | extracted core |
| bias start | EN or a supply ramp to 95% of the final bias current, worse case | at most 200 | 84.4 | 109.0 | 70.8 | µs | bias schematic, mirror bank extracted |
| supply current, code 53, running | corner conditions | at most 450 at tt | 269.3 | 196.2 | 547.3 | nA | extracted core |
| supply current, EN low | corner conditions, core stopped | | 5.51 | 0.53 | 121.3 | nA | extracted core |
| largest trim step | all 128 codes | at most 0.6 | 0.569 | 0.572 | 0.567 | % | schematic (arrays and switches) |
| trim span above code 53 | code 0 | at least 30 | 31.09 | 31.13 | 30.85 | % | schematic (arrays and switches) |
| trim span below code 53 | code 127 | at least 30 | 30.95 | 30.97 | 30.81 | % | schematic (arrays and switches) |
| frequency sigma over mean | 30 mismatch samples, code 53 | at most 1.0 | 0.38 | | | % | extracted core |
| single-phase sigma over mean | same samples, printed beside it | | 8.9 | | | % | extracted core |
| charging-to-resistor mirror ratio sigma over mean | 30 mismatch samples | | 0.22 | | | % | bias schematic, mirror bank extracted |
| CLK pulses shorter than 0.9 of a phase | EN falls 10 ns into phase B, rises 20 µs later | 0 | 0 | 0 | 0 | | extracted core |
| model period against transistors | code 53 | at most 0.5 | 0.174 | 0.128 | 0.179 | % | model and extracted core |
| period jitter, estimate | code 53, from .noise | | 41.7 | 53.8 | 29.5 | ns rms | estimate, extracted core |

The specification limits the current at typical only. The running current at ff_hot (547.3 nA at 70 °C and 1.32 V) is above the typical limit. With EN low at ff_hot the core draws 121.3 nA, of which the logic leaks 89.6 nA (an operating point of the logic alone in its stopped state, doc/notes/standby-logic-leakage.md), and the same cells leak while the core runs. The frequency across temperature and supply is under Curves.

## Area

The comparator, the Schmitt trigger and the mirror bank are drawn (layout/), and their areas come from signoff's LVS and extraction of each drawn cell in the clean-clone CI run of commit f43d1c0. The other blocks are not drawn yet, so the area of the whole oscillator is not known.

| cell | area (µm²) |
|---|---|
| kt_cmp | 593.6 |
| kt_schmitt | 59.1 |
| kt_mirrors | 1432.9 |
| core (the three cells) | 2085.6 |

| kt_cmp | kt_schmitt | kt_mirrors |
|---|---|---|
| ![kt_cmp](kt_cmp_layout.png) | ![kt_schmitt](kt_schmitt_layout.png) | ![kt_mirrors](kt_mirrors_layout.png) |

## Jitter

The jitter is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The `jitter` bench linearises the circuit at the comparator decision at code 53, refers the noise of every device to the ramp through its slope, and weights each source by how it enters one edge and one period (doc/notes/jitter-estimate.md). The comparator's own noise dominates at every corner. The figures come from the clean-clone CI run of commit f43d1c0, with the extracted core.

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| edge jitter | 31.7 | 41.4 | 22.7 | ns rms |
| period jitter | 41.7 | 53.8 | 29.5 | ns rms |
| period jitter over the period | 1381 | 1459 | 1220 | ppm rms |

The period jitter is white to first order, so it adds up as the square root of the number of periods. Over one second (32768 periods at tt) it gives about 7.5 µs rms, or 7.5 ppm, well below the temperature error below.

## Wake-up error

`make wake-record` ran the real-number model (model/kt_osc.sv driving rtl/kt_ctrl.sv, in Icarus) for one hour of simulated time at each corner, with the parameters that the model bench measured at that corner and its trimmed code, on commit 409ec4f. Two temperature profiles were run: a ramp from 0 to 70 °C and back, and a day profile of 31.5 − 3.5·cos(2πt/1 h) °C, which swings between 28 and 35 °C as a patch worn on the skin would. These are model figures. The error counts CLK periods against 32.768 kHz. The drift counts them against the model's own frequency at 27 °C at the same code, so it holds the temperature part of the error alone. doc/wake_error.md and doc/wake_error.csv hold the records, and all six ran to the end.

| corner | code | profile | error after 1 h (ppm) | drift after 1 h (ppm) | drift after 1 h (ms) |
|---|---|---|---|---|---|
| tt | 53 | ramp | 1329.4 | −262.9 | −946.4 |
| tt | 53 | day | 1476.6 | −115.4 | −415.6 |
| ss_cold | 13 | ramp | −32.7 | −684.4 | −2464.0 |
| ss_cold | 13 | day | 267.4 | −384.1 | −1382.9 |
| ff_hot | 98 | ramp | 3285.0 | 543.1 | 1955.3 |
| ff_hot | 98 | day | 3042.1 | 299.5 | 1078.3 |

![wake-up error](wake_error.png)

Most of the error against 32.768 kHz is the model's own offset at 27 °C. The model runs 0.125% slow at tt and 0.254% slow at ff_hot at the trimmed code (the model bench at those codes), and the transistors at the trimmed code are within 0.12% of 32.768 kHz (the CI run of commit f43d1c0). A product trims the transistors, so you should read the drift column for the temperature error. The model's temperature coefficients are linear fits from two temperatures 20 °C apart at each corner. Against the transistor curves they differ by up to 0.22% at the ends of the range (ss_cold at 70 °C, doc/model_temperature.md from `make model-temperature`), so the drift of the ramp records carries an error of that order at its extremes. The day profile stays between 28 and 35 °C, inside the points at 14 and 42 °C, where the model and the transistors differ by at most 0.07%.

## Curves

`make curves` ran the whole oscillator with the extracted core at each corner's trimmed code, from 0 to 70 °C at 1.2 V and from 1.08 V to 1.32 V at the corner's temperature, the trimdac bench at each corner and a start-up at tt, with the sources of commit 39268e8. It writes doc/curves.csv, and `make plots` draws the plots below from it and from doc/wake_error.csv.

| frequency against temperature | frequency against supply |
|---|---|
| ![frequency against temperature](freq_temp.png) | ![frequency against supply](freq_supply.png) |

The frequency against temperature is flat within 0.3% at every corner. At tt and ss_cold it rises with temperature, and at ff_hot it falls above 27 °C.

| trim characteristic | start-up from EN at tt |
|---|---|
| ![trim characteristic](trim.png) | ![start-up](startup.png) |

The trim characteristic is the RC law of the arrays alone (the trimdac bench, schematic), relative to code 53. The three coarse boundaries are at codes 32, 64 and 96. The start-up plot gives each CLK period at its closing edge. The first period is 1.2% long, because the bias and the mirror gate line are still settling, and the period is within 0.1% of its final value from the fifth period.
