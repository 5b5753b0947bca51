# Timestep too small at the phase swap

## Symptom

Full-oscillator transients stopped with "Timestep too small" at a phase swap, with a timestep of about 1e-19 s. The node that ngspice named (NG or IREF in kt_bias, C1, EN) changed from run to run and had nothing to do with the stop. Some mismatch samples also failed in the operating point of the powered-down circuit.

The first cut got through most runs with a ladder of up to seven solver settings, a 1 TΩ shunt on every node and, as a last resort, a start without an operating point. Two cases stayed open: mismatch sample 6 stopped with every setting, and one period cost about 18 s of CPU at tt.

## Cases measured before this work

These cases were run on the first-cut decks at ff_hot, code 53, with a 100 ns step and the header's options (gear, reltol 1e-4). The reduced decks used ideal parts for diagnosis only.

| case | result |
|---|---|
| whole oscillator, 200 ns step | stops at 24.75 us; with the first repeat setting at 158 us; mismatch sample 6 stops with every setting |
| `.option cshunt=1e-15` | stops at 234 us, with about 16 Newton iterations per point instead of 3 |
| gmin 1e-10, tighter abstol or vntol | stops |
| kt_bias, kt_mirrors, kt_rarray and kt_carray ideal, kt_ctrl's two loops broken | stops as the comparator output starts to slew |
| the same with an ideal comparator, an inverter for kt_schmitt, no XMFF or clamps, buffers for the delay cells | stops |
| the same with every switch of S1 to S6 a single device | runs 240 us |
| whole oscillator with every switch stack, bit-switch stack and mirror unit as one device | tt and ff_hot run 240 us in 28 to 32 s of analysis; ss_cold stops at 171 us in kt_bias |
| a lone 6-device stack switched by ideal 1 ns edges | runs |

## Cause

The smallest deck that still stops is the comparator, the Schmitt trigger and kt_ctrl at transistor level with S1 to S6 as stacks, an ideal 40 nA into each capacitor and an ideal R (ff_hot, 100 ns step, stops at 32.3 us). A copy of the kit's PSP model, compiled with OpenVAF and with a print of the terminal voltages whenever a node left the range of ±2.5 V or a current or charge was not finite, showed what happens in it. This copy was a diagnostic outside the project and was never used for a figure.

1. At every phase swap the first Newton iterate of the step lands far away. The Schmitt trigger reaches its fold within one 100 ns step, its Jacobian is nearly singular there, and the first iterate put its output at 172 V and its NMID node at 104 V. The same happens at the RUN and clock-enable latches of kt_ctrl, and with an inverter in place of the Schmitt trigger. Decks that ran to the end had these iterates at every swap as well.
2. The PSP model has no iteration limiting, and ngspice applies none to OSDI devices (its node damping works only in the operating point). The iterates grow within a few iterations until the gate-current and junction exponentials overflow (Igcs of 1e100 A at the tail devices, node voltages of 1e6 V), and the solution becomes NaN.
3. After a failed step, ngspice shrinks the step by 8 and starts again, but an OSDI device is evaluated at the last Newton iterate (CKTrhsOld) and not at a prediction from the accepted points. Once that iterate is NaN, every later attempt starts from NaN, so the step shrinks to 1e-19 s and the run stops. The debug print showed NaN at the terminals from the first evaluation of each retry at 1.6 ns, 0.2 ns and every smaller step.

Whether a swap ends in an overflow is close to chance. More nodes with little capacitance and little conductance, such as the idle internal nodes of an open switch stack, reach larger voltages in the wild iterates (79 V on a node of S1 in the first diverged iterate) and make an overflow more likely. That is why collapsing the stacks helped without curing the stop. The powered-down operating point failed the same way: a Newton iterate overflowed, and the final gmin step could not recover.

## What was tried

Each row of the first table is one reduced deck (ideal R, C and currents, real comparator, Schmitt trigger, switches and logic) over 240 us at ff_hot, code 53, unless the row says otherwise.

| attempt | result |
|---|---|
| S1 to S4 single devices, S5 and S6 stacks of 3 | stops at 32.3 us |
| S1 to S4 stacks of 6, S5 and S6 single devices | stops at 32.4 us |
| S1 to S4 stacks of 2 or 3, S5 and S6 single or of 2 | runs |
| 1 fF on every stack node | stops at 123 us |
| 20 kOhm in series with every stack gate | stops at 32.3 us |
| KLU, pivrel 0.1, trapezoidal integration | stops |
| reltol 1e-3, abstol 1e-15, vntol 1e-9, maxord 1, itl4 3 to 200, gmin 1e-15 | stops, between 63 and 214 us |
| induced gate noise of the model switched off (a diagnostic copy of the model card) | stops at the same time, so the noise node is not involved |
| newtrunc | no effect (this ngspice has no predictor, so the option is ignored) |
| chgtol 1e-16 to 1e-22 with a 100 to 500 ns step, at tt, ss_cold and ff_hot | stops in 10 of 12 decks |
| a behavioural capacitor or converter bridges on the comparator output, to force short steps before the swap | stops: the divergence starts as the output leaves the rail, before any threshold |

The three attempts on the whole oscillator were these.

1. Shorter stacks where leakage allows. S1 to S4 went from 6 to 3 devices (37 pA off at ff_hot and 0.4 V, against 17 pA), the bit switches from 12 to 6, and the resistor strings of kt_rarray and kt_bias became a few bent devices. The netlist went from 2809 to 1803 equations, but the stop stayed: with a 20 ns step and chgtol 1e-16, 3 of 37 runs still stopped (mismatch samples 8, 24 and 27), and 2 failed in the operating point (samples 5 and 17).
2. A start from a powered-down supply. The supply now ramps from 0 V in 1 us with EN low, so the operating point is taken at 0 V, where it is trivial. This removed every operating-point failure, including samples 5 and 17, without the 1 TΩ shunt. A nodeset on VBP alone cured sample 5 but not sample 17.
3. A shorter step. With the ramped start and chgtol 1e-16, a 20 ns step still stopped in 3 of 37 runs (samples 8, 24 and 27), a 40 ns step stopped at tt and ff_hot, and a 10 ns step ran all 37: tt, ss_cold and ff_hot at code 53, codes 0 and 127 at ss_cold and ff_hot, and the 30 mismatch samples at tt, each over 240 us.

## Fix

Every oscillator run runs with gear, chgtol 1e-16 and a 20 ns largest step. At the time of this fix every run started from the supply ramp; the steady-state runs now start settled (see the note on settled starts), and only the start-up and standby runs keep the ramp. A run that stalls is repeated once with a 10 ns step, and a stall there fails the bench. The 1 TΩ shunt of the transient and the start without an operating point are gone (a settled start uses the shunt in a separate operating-point run only), and the ladder is down from seven settings to these two. Each oscillator bench prints step_ns, the step of the setting that made its figures (the shorter one, where a bench makes several runs and one of them was repeated). Each record stops at the CLK rising edge that ends its last measured period.

The cause is in the simulator, not in the circuit, so it can come back with any new block. No setting with a step longer than 20 ns ran the cases above. One period costs 13.4 s of CPU at tt with the 20 ns step and 20 s with the 10 ns step (the osc bench at tt, 190 us of transient in 83.5 s and 124.6 s of analysis), against the 10 s budget, so cpu_budget stays open in signoff/pending.

## Cost of a period with settled starts

With the logic cut to gates and the settled start (see the note on settled starts), one period of the osc run at tt and code 53 costs 14.8 s to 19.6 s of analysis (step_ns 20), with the load of the machine: `signoff sim signoff/koho_tick.toml osc --corner tt` spent 88.2 s on 4.5 periods with two more simulations running beside it. On a quieter machine `make osc` on a fresh clone of commit aeb524c spent 66.7 s on the same 4.5 periods (14.8 s per period) and 0.8 s on the operating-point run, and took 80 s in all. A long run of 13.5 periods on the same netlist spent 239.2 s (17.7 s per period) on 33522 accepted and 6116 rejected time points, 102495 Newton iterations and 1719 equations, 213.2 s of it loading the matrix. The 20 ns cap gives 50 points per microsecond on the ramps (about 1525 a period), and each swap adds about 530 points, most of them 1 to 10 ps long while the logic cells switch. The 10 ns step costs 26.7 s per period on the same run.

Three attempts were made to reach 10 s per period, all at tt and code 53 from the settled start, with the periods compared with the 10 ns run at the same period.

| attempt | setting | result |
|---|---|---|
| 1. longer step | 30 ns, trtol 7 | stops at 91.4 us |
| | 40 ns, trtol 7 | stops at 30.4 us |
| | 50 ns, trtol 7 | stops at 60.9 us |
| 2. LTE settings, 20 ns step | chgtol 1e-14 | stops at the first swap, 15.3 us |
| | reltol 1e-3 | stops at the first swap, 15.3 us |
| | trtol 14 | 16.3 s per period, 46 ppm short, 4.5 periods without a stop |
| | trtol 28 | 13.7 s per period, 81 ppm short, but mismatch samples 4, 6 and 7 stopped (at 30.4, 121.7 and 30.3 us) of the 7 that were run |
| 3. step-control probe | a B source that senses V1 − V2 and drives only a capacitor of its own, shaped to shorten the step within about 15 mV of each decision, with a 100 or 200 ns cap | a 5 mV tanh probe hardly shortened the step, and both caps stopped (30.3 and 121.9 us); a 2.7 MHz sine gated by a 15 mV window ran 4.5 periods at 16.3 s per period with a 100 ns cap, but 36% of the steps were rejected and the first period was 506 ppm longer than with the 10 ns step (55 ppm by the fourth); with a 200 ns cap it stopped at 122 us |

Every stop named xdut.xbias.ng and came at a swap. The settings that ran were measured with two or three other simulations beside them, as was the 20 ns reference (18.2 s per period). None came near 10 s per period without stopping, so the setting stays at gear, chgtol 1e-16, trtol 7 and a 20 ns step, repeated once at 10 ns after a stall, and cpu_budget stays open. That setting ran the case set with the settled start: tt, ss_cold and ff_hot at codes 0, 53 and 127 without a stall, and the 30 mismatch samples at tt with one stall each time (sample 24 over 4.5 periods, sample 27 over 1.5 periods), repeated at 10 ns.

A fourth attempt kept the 20 ns step only near the swaps. A copy of the osc deck of the clean-clone CI run of commit 2605cb1 at tt got a 100 ns largest step and a bench-side PWL source, on a 1 GOhm load of its own, with a corner every 20 ns from 1 us before to 0.3 us after each CLK edge of that run. It ran 4.5 periods without a stop in 68.7 s of analysis, against 98.9 s for the same deck with the 20 ns cap run beside it (7891 against 12912 accepted points), and every period agreed within 4 ppm. The windows must come from swap times that the run itself has seen, and that is where it failed. A PWL or PULSE source changed by `alter` while the run is paused takes its new values but places no time points on its new corners. An XSPICE d_osc with a dac_bridge, whose rate a source changed by `alter`, does place them, but ngspice restarts with a step of about 1 ns after every breakpoint, so a window costs about 250 points per us, five times the 20 ns cap. Predicting a window to within a few hundred ns also needs the same phase of the previous period, and the first two phases and every phase after an EN toggle have none. The setting therefore stays as above.
