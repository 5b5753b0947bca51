# Timestep too small at the phase swap

## Symptom

The full-oscillator transient stopped with "Timestep too small" at one of the first phase swaps, at tt. The node named was a high-impedance gate line (NG or IREF in kt_bias, or VBP in a reduced deck with a stand-in bias), or the R node. The time of the failure moved from run to run with the solver settings, between the first and the tenth swap.

## What was tried

Each row is one 150 to 330 us run of the oscillator or of a reduced deck (comparator, Schmitt trigger, switches and logic, with ideal R, C and bias currents).

| change | result |
|---|---|
| trapezoidal instead of gear, reltol 1e-3 or 1e-4 | fails |
| itl4 = 100, vntol 1e-5 or 1e-4, abstol 1e-10 or 1e-11, newtrunc, maxord 1 or 2 | fails |
| ideal resistors in place of rppd and rhigh | fails, so the resistor model is not the cause |
| comparator speed-up capacitor, clamps or enable switches removed | fails |
| behavioural phase logic instead of kt_ctrl (edges of 5 ns or 50 ps) | runs |
| kt_ctrl without its two flip-flops | runs in the reduced deck, fails later in the oscillator |
| chgtol 1e-16 with a 20 ns step | runs, three of three 330 us oscillator runs |
| chgtol 1e-16 with a 30, 50 or 200 ns step, or chgtol 1e-15 | fails |

Every failure came while the Schmitt trigger output was part-way through its edge and the gates of kt_ctrl were about to switch. The accepted steps just before it were 5 to 20 ns long. The root cause inside the simulator was not found.

## Fix

The full-oscillator benches are command benches (scripts/osc_bench.py and scripts/trim_search.py). Each transient runs first with chgtol = 1e-16 and a 20 ns step, so the step is already short when a decision starts. A run that stops with "timestep too small" is repeated with a 10 ns step, then with a 5 ns step and chgtol = 1e-17, then with trapezoidal integration and with a 7 ns step, and only a run that reaches its end is measured. Any other ngspice error stops the bench at once. At ff_hot the first setting stalled at the first phase swap (36.8 us) and the 10 ns step ran through (`signoff sim signoff/koho_tick.toml osc --corner ff_hot`, 4.8 min of CPU).

The flip-flops of kt_ctrl were replaced by set-reset latches of plain gates (see the note on the logic latches). The price is CPU time: one period costs about 18 s at tt instead of about 6 s, and more at a corner that needs a repeat.

## Operating point at ss_cold

At ss, 0 C and 1.32 V the powered-down operating point itself failed ("timestep too small; initial timepoint", node NG in kt_bias) with every step setting. A sixth setting adds rshunt = 1e12 (1 TOhm from every node to ground, by estimate 10 ppm or less on the period), which let that supply run through (`signoff sim signoff/koho_tick.toml supply --corner ss_cold`, 1.028 %/V). A seventh setting skips the operating point and ramps the supply from 0 V in 1 us before EN rises. Mismatch sample 6 at tt still fails: its operating point fails with the shunt, and the supply-ramp start stalls at 68 us, so the mismatch row has no value and stays pending.
