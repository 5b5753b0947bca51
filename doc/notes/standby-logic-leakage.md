# Logic leakage at ff_hot

## Symptom

In the clean-clone CI run of commit c407820 (extracted core, the other blocks as schematics), the standby bench gave 228.4 nA with EN low at ff_hot (ff, 1.32 V, 70 °C, bcs passives), against 8.76 nA at tt and 0.76 nA at ss_cold. The running current at ff_hot was 646.9 nA, against 273.1 nA at tt.

## Cause

A copy of that run's standby deck at ff_hot with a 0 V source in the supply of each block (20 to 30 us after a 1 us EN pulse, core stopped) split the 228.8 nA as follows.

| block | current (nA) |
|---|---|
| kt_ctrl | 198.0 |
| kt_bias | 26.2 |
| kt_schmitt | 3.6 |
| kt_cmp | 0.5 |
| kt_mirrors | 0.5 |

The 39 standard cells of kt_ctrl (396 transistors, most of them in the six flip-flops and the two latches) leak about 5 nA each at ff, 70 °C and 1.32 V. The cells in kt_bias leak the rest. The same cells leak while the core runs, which is likely most of the difference between the running current at ff_hot and at tt. That split was not measured with the core running.

## Fix

None in this design step. The specification limits the current at typical (273.1 nA against 450 nA), and the architecture's 15 nA for the logic holds at tt only. Fewer cells in the ready counter would cut this leakage and also the simulation cost of every whole-oscillator bench.
