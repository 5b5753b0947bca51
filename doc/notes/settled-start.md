# Settled starts of the oscillator runs

Every steady-state run of the whole oscillator (osc, supply, mc, trim, the oscillator run of the model bench, and both runs of entoggle) starts with the supply up and EN high at t = 0. The operating point holds C1 and C2 at ground and CMP high through `.ic` (without `uic`), and ngspice releases them at t = 0, so the core starts a whole phase A with the bias and the mirror gate line at their operating point. The startup bench still starts from a 0 V supply ramp with EN rising at 2 us, and the standby bench from the same ramp with a 1 us EN pulse.

## Operating point

Two states hold at DC with both capacitors at ground, because each swap latches the decision that caused it: phase A (CMP high) and phase B (CMP low). Without a hold on CMP the operating point landed in phase B, so CMP is held high with C1 and C2. The bias needs no nodeset of its own. The kick of kt_bias conducts while the loop carries no current, so the zero-current state is no operating point, and with the loop running and TMR charged the boost latch can only be set, because a cleared latch would start the boost, whose sense path sets it.

With the supply up the operating point is hard to find. Without the holds it failed at tt in gmin stepping, source stepping and the transient fallback, and every node ended as NaN after 88.7 s of analysis. With the holds it converged at tt in about 1 s, but at ss_cold it still failed the same way at every code (trouble with node xdut.xbias.ng), and at ss with 27 C as well. With 1 TΩ from every node to ground (`rshunt`), source stepping converges at ss_cold, but the shunt moves IREF by 0.7 mV and V_R by 0.8% there, so it must stay out of the run itself.

A settled run is therefore two ngspice runs:

1. `NAME_opSHUNT` holds C1, C2 and CMP, adds the shunt, finds the operating point by source stepping alone (`gminsteps=0`, because gmin stepping fails there first and costs seconds), runs a 1 ns transient and writes every node voltage with `wrnodev`. At ss, 27 °C and 1.2 V (the trim search's condition at ss_cold) this run diverged in kt_bias with 1 TΩ, with and without gmin stepping and with 200 source steps, while 100 GΩ and 10 GΩ converged, so a failed run is repeated with 100 GΩ and then 10 GΩ before the bench fails.
2. `NAME_tryN` is the oscillator run without the shunt, with those voltages as `.nodeset` on every node of the macro except the held ones. Its operating point converges at once (0.44 s of analysis at ss_cold).

The first run costs 0.8 s to 1.6 s of analysis at tt, ss_cold and ff_hot, codes 0, 53 and 127, and in the mismatch samples tried, and gives the same node voltages within 10 uV as with gmin stepping first. A failed operating point goes on silently as a transient one and can leave the phase and the bias latches anywhere, so either run fails on "Transient op started" or "operating point could not be simulated" in its log, and the oscillator run is checked at its first point:

| node | at the first point of the transient |
|---|---|
| BGOOD, RUN, CMP, KICKB (kick off) | above 90% of the supply |
| BOOST | below 10% of the supply |
| C1, C2 | within 1 mV of ground |
| VBP, IREF | within 3 mV of their mean over the last whole period before any fall of EN |

In the 53 settled runs made for this note (osc at tt, ss_cold and ff_hot at codes 0, 53 and 127, the 30 mismatch samples at tt, supply, trim and entoggle at tt) VBP started between −0.23 mV and +0.01 mV and IREF between −0.94 mV and +0.76 mV from their running mean.

Nodes that only leakage holds (the bottom plates of the off capacitor bits and the inner nodes of open switch stacks) barely move in the operating point of the run itself, so they keep the values of the shunt run. This makes the start repeatable, but it is a choice: in mismatch samples 4, 11 and 25 at tt the first period came out 455 to 669 ppm shorter than from an operating point found without the nodesets, although VBP and IREF started at the same voltages.

## Settling of the period

The period does not settle at once. At each swap the comparator kicks VBP (by about +5 mV at the A to B swap and −6 mV at the B to A swap at tt), and the bias loop and the mirror gate line carry a ripple between the phases of about ±3.5 mV on VBP and ±1 mV on IREF. The gate line has a time constant of about 37 us, longer than a phase, so its running state depends on the history of the kicks, which an operating point does not have. From a settled start the first period is about 640 ppm long, and the error falls by a factor of about 0.43 each period.

A long run at tt and code 53 from the settled start (kt_sim with the 20 ns step, step_ns 20, 13.5 periods, schematic with the comparator, the Schmitt trigger and the mirror bank extracted) gave these periods against its twelfth, 30.51091 us.

| period | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 to 13 |
|---|---|---|---|---|---|---|---|---|---|
| difference (ppm) | 642 | 411 | 176 | 75 | 32 | 14 | 4.9 | 2.3 | within 0.6 |

`signoff sim signoff/koho_tick.toml osc --corner tt` measured 30.5132 us (32.7727 kHz), the fourth whole period, which is 75 ppm (0.0075%) above the twelfth. The same long run with the 10 ns step gave periods 25 to 32 ppm longer than with the 20 ns step, period by period.

The steady figures therefore come from the fourth whole period after the first CLK rise, and a run stops at CLK rise 5, 4.5 periods after t = 0.

Other starts were tried at tt on the same netlist, with the 20 ns step, against the twelfth period of the settled start (30.5109 us).

| start | periods 1, 2, 3, 4 (ppm) | later |
|---|---|---|
| operating point in phase A (kept) | 642, 411, 177, 76 | 0.7 in period 13 |
| middle of phase A (C1 held at half of V_R) | 789, 571, 357, 262 | 161 in period 13, still falling |
| end of phase B (C2 held 5 mV below V_R, CMP low) | −410, −15, 130, 187 | 213 in period 6 |
| IREF held at its running value at the start of phase A | 1730, 892, 400, 189 | 39 in period 8 |
| every node of the macro held at a running state, 1 us into phase A | 2.1, 1.3, 0.7, 0.0 | within 1 ppm |
| only the capacitor array nodes held at that state | 625, 405, 175, 75 | 14 in period 6 |
| only the bias, mirror and comparator nodes held at that state | 564, 281, 149, 94 | |

A full running state removes the transient, but it exists only after a run at the same corner, code, supply and sample. The starts that hold a capacitor away from ground also move the floating bottom plates of the off capacitor bits, whose leakage settles over far more than 12 periods.

A mismatch run needs the spread of the period, not its value. Over the 30 samples at tt (a run of 4.5 periods each) the first period was 613 ppm longer than the fourth on average, with a sigma of 170 ppm, and the sigma over mean of the frequency was 0.4007% from the first period and 0.4044% from the fourth (single phase: 8.90% and 8.85%). The mc bench therefore measures the first whole period and stops at CLK rise 2.
