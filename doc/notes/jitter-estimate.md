# Jitter estimate

The jitter figures are an estimate from .noise, not a measurement. ngspice has no periodic noise analysis and its devices are silent in transient, so the bench linearises the circuit at the comparator decision of phase A, takes the noise spectra of every device there, and turns them into time through the ramp slope. Run it with

    signoff sim signoff/koho_tick.toml jitter --corner tt --out RUNFOLDER

It takes under a minute per corner and prints every figure below. The stretch row jitter_period holds jitter.period_ns_rms and gates nothing.

## How the estimate is made

You get three decks at trim code 53, all with the kit's sparse solver because KLU breaks .noise.

1. A lone rppd and rhigh, which must show 4kTR (see the note on resistor noise in .noise).
2. The decision deck. C1 is held at the trip level through 10 kOhm of rppd, S1 and S2 connect C1 and R to the comparator, S6 holds C2, and the Schmitt trigger and an inverter load OUT. A bracketed secant over operating points finds the level at which OUT sits near half the supply. The comparator takes VBP from a bias block of its own (see the note on the loop through VBP). The deck gives the output noise spectrum of every device from 10 Hz to 1 GHz, the gain from the ramp to OUT, I_C1 and the capacitance of the C1 node.
3. The mirror deck. IR drives the resistor string and IC1 drives a second copy of it, so both branches see one load. The noise of V_R and of V_R - V_C1 splits each branch's current noise into its own part and the part that the shared gate line (the reference diode and the bias) puts into every branch.

Every output spectrum is referred to the ramp by the comparator's gain at 10 Hz. The phase is T = C·V_trip/I_C1, and the slope is I_C1/C. The sources are weighted as follows, with the edge figure for one decision and the period figure for two.

| source | devices | edge weight | period weight |
|---|---|---|---|
| comparator | kt_cmp, kt_schmitt, the load inverter and the comparator's bias block | 1 | 4 sin²(πfT), because the input swap turns its sign every phase |
| resistor | kt_rarray | 1 | 4 cos²(πfT), the same sign at both decisions |
| mirror_r | own noise of the resistor branch | 1 | 4 cos²(πfT) |
| gate_line | bias block, and the shared part of the mirror noise | \|1 - A(f)\|² | \|e^{jx} + e^{2jx} - A₂(f)\|² |
| switches | kt_switches and both capacitor arrays | 1 | 2, other switches in each phase |
| mirror_c | own noise of the charging branch | (sin(πfT)/(πf))²/C² | twice the edge |
| reset_ktc | kT/C left on C1 when S5 opens | kT/C | twice the edge |

Here x = 2πfT, A(f) = (1 - e^{-jx})/(jx) is the mean over one phase of a shared change in I_R and I_C, and A₂(f) = (e^{2jx} - 1)/(jx) is the same over two phases. A shared change moves V_R and the charging current together, so it cancels below the phase rate. Above 200 cycles per phase every weight is replaced by its mean. The remaining instances (the ramp source, the tie cells, the BGOOD load and the second mirror bank) are fixture, printed as fixture_uv_rms and left out.

## Results

The figures come from `signoff sim signoff/koho_tick.toml jitter --corner CORNER --out /work/runs/jitter/CORNER` on the sources of the commit that added this note, with kt_cmp, kt_schmitt and kt_mirrors from their extracted layouts (capacitance only) and the bias, switches, arrays and string from their schematics.

| figure | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trip_mv | mV | 260.71 | 222.27 | 293.18 |
| vr_mv | mV | 261.10 | 222.35 | 294.89 |
| ic1_na | nA | 41.77 | 31.99 | 52.96 |
| node_pf | pF | 2.418 | 2.655 | 2.185 |
| phase_us | us | 15.09 | 18.45 | 12.10 |
| slope_mv_per_us | mV/us | 17.28 | 12.05 | 24.24 |
| cmp_gain | | 589.7 | 657.0 | 147.8 |
| comparator_edge_ns_rms | ns | 25.29 | 32.88 | 18.40 |
| resistor_edge_ns_rms | ns | 8.48 | 11.02 | 5.78 |
| mirror_r_edge_ns_rms | ns | 12.64 | 16.40 | 8.84 |
| gate_line_edge_ns_rms | ns | 8.74 | 12.50 | 5.76 |
| mirror_c_edge_ns_rms | ns | 6.60 | 8.54 | 5.20 |
| reset_ktc_edge_ns_rms | ns | 2.40 | 3.13 | 1.92 |
| switches_edge_ns_rms | ns | 1.46 | 2.22 | 0.94 |
| edge_ns_rms | ns | 31.61 | 41.42 | 22.69 |
| period_ns_rms | ns | 41.53 | 53.89 | 29.51 |
| period_ppm_rms | ppm | 1376 | 1461 | 1220 |

The comparator's own noise dominates at every corner. The swap removes only its slow part, so its period figure is 1.26 times its edge figure at tt rather than 1.41. The figure period_ppm_rms is period_ns_rms over 2T, which leaves out the comparator delay.

## Limits of the estimate

- The comparator is taken as linear at its trip level, with its low-frequency gain. During a real decision the ramp crosses its linear range in about 100 ns, so noise near and above the comparator's bandwidth is weighted only roughly.
- At ss_cold the level is accepted with OUT at 0.48 V, 56 mV from half the supply, because operating points closer to the trip level do not converge (see the note on operating points near the trip level).
- Noise below 10 Hz is left out. The edge figure grows slowly as that limit falls, through the comparator's flicker noise.
- The shared part of the gate-line noise is taken to move I_R and I_C by the same fraction. The mirror deck supports this, since V_R - V_C1 keeps only bias_rejection (0.09%) of the bias block's noise amplitude at V_R.
- In the oscillator the comparator and the mirrors share one VBP. The estimate takes the comparator's bias block as independent of the one that feeds the mirrors, which leaves out the correlation between the two paths.
- The resistor branch's mirror noise at the decision is split into own and shared parts by the ratio that the mirror deck finds at each frequency.
