# Floating-plate leakage in the capacitor array

## Symptom

The trimdac bench misses the trim step row at ff_hot only. The largest step is 0.623% against 0.6%, and it sits at the coarse boundary 31 to 32 (0.615%), where the design expects half an LSB (0.12% to 0.48%). The 15 to 16 carry is the next largest. At tt the largest step is 0.570%, and at ss_cold it is 0.574%.

## Cause

An off bit of kt_carray leaves its bottom plate floating, and the plate follows the ramp up to about 0.24 V. At ff and 70 C the off bit switch and the diffusion nodes inside its stack take charge from that plate during every ramp. This charge loads the node as if each off bit added roughly 1 fF, whatever its weight. C(0) has five bits off and C(31) has none, so C(31)/C(0) drops by about 0.36% and the boundary step rises by the same amount. A probe at 1 MHz on the same node shows a linear array, which confirms that the loss is conduction and not capacitance.

A small-signal probe at 10 kHz exaggerates the effect (1.56% steps), because the plates sit at 0 V in the operating point, where the off stack conducts most. The bench therefore measures the node by a 40 nA ramp from reset, as in the oscillator.

## What was tried

| bit switch | largest step at ff_hot |
|---|---|
| 3 in series, top device scaled with the unit count | 0.736% (15 to 16) |
| 4 in series, top device scaled | 0.686% |
| 12 in series, top device scaled (kept) | 0.623% |
| 24 in series, top device scaled | 0.625% |
| 12 in series, top device 0.15u for every bit | 0.674% |

Beyond 12 devices the stack leakage no longer matters, so the remaining loss comes from the plate junctions and the charge soaked into the stack nodes.

## Options not taken

- A thick-oxide NMOS for the bit switches. The architecture builds the oscillator on the low-voltage devices only.
- A temperature for the trim rows of 27 C, where the trim is applied. At ff and 27 C the largest step is 0.576%, but the rows are judged at ff_hot.

## Later change

The trimdac bench now primes each fine code with one ramp and one reset of 20 us before the measured ramp, as the oscillator does. The largest step at ff_hot stays at 0.627% (run: `signoff sim signoff/koho_tick.toml trimdac --corner ff_hot`, schematic), so a single ramp from a held reset did not overstate the loss.

## Where the loss comes from

A diagnostic run that ramps a bottom plate from 0 to 0.25 V in 15 us into an off stack of 0.3u/0.13u devices shows the loss as charge drawn beyond the junction capacitance. At ff and 70 C it is 5.5 fF for a single device, 2.6 fF for 2, 1.4 fF for 4, 1.0 fF for 6, 0.9 fF for 12 and 0.9 fF for 24. At tt and 27 C it is below 0.04 fF for every length. The top device conducts into its first stack node until that node has risen by about 80 mV, so the loss falls little once the stack is longer than a few devices. These figures come from ngspice runs of a scratch deck outside the project (schematic), not from a project bench.

With the bench's primed ramp the largest first-cut step at ff_hot is the 15 to 16 carry (0.627%), and the boundary 31 to 32 follows at 0.620% (the bench's step_31_pct).

The loss cannot be removed with low-voltage devices, because every off path from TOP to VSS leaks from TOP, whether the plate floats or is tied to TOP. It can only be made the same for every code, or compensated.

## Second cut

Three attempts were run with the trimdac bench at all three corners (`signoff sim signoff/koho_tick.toml trimdac --corner CORNER`, schematic). The resistor string was drawn as bent devices with unchanged segment values before the first attempt. The first cut is listed for reference.

| attempt | corner | max_step_pct | min_step_pct | span_up_pct | span_down_pct | step_31_pct | step_63_pct | step_95_pct |
|---|---|---|---|---|---|---|---|---|
| first cut | tt | 0.570 | 0.263 | 32.21 | 31.70 | 0.276 | 0.268 | 0.263 |
| first cut | ss_cold | 0.574 | 0.200 | 32.26 | 31.72 | 0.200 | 0.200 | 0.201 |
| first cut | ff_hot | 0.627 | 0.447 | 31.98 | 31.57 | 0.620 | 0.560 | 0.503 |
| 1, rho centred | tt | 0.570 | 0.165 | 32.06 | 31.61 | 0.165 | 0.188 | 0.212 |
| 1, rho centred | ss_cold | 0.574 | 0.090 | 32.11 | 31.63 | 0.090 | 0.120 | 0.149 |
| 1, rho centred | ff_hot | 0.627 | 0.447 | 31.83 | 31.48 | 0.510 | 0.480 | 0.451 |
| 2, tie switch | tt | 0.578 | 0.287 | 32.61 | 32.00 | 0.289 | 0.289 | 0.287 |
| 2, tie switch | ss_cold | 0.582 | 0.247 | 32.63 | 32.01 | 0.247 | 0.254 | 0.258 |
| 2, tie switch | ff_hot | 0.611 | 0.063 | 32.77 | 31.98 | 0.171 | 0.117 | 0.063 |
| 3, short units | tt | 0.568 | 0.153 | 31.07 | 30.95 | 0.153 | 0.178 | 0.202 |
| 3, short units | ss_cold | 0.572 | 0.078 | 31.12 | 30.96 | 0.078 | 0.110 | 0.140 |
| 3, short units | ff_hot | 0.566 | 0.444 | 30.83 | 30.81 | 0.517 | 0.490 | 0.463 |

Attempt 1 kept the first-cut array and moved each coarse ratio so that its boundary step is centred at 0.30% over the three corners. The boundaries then lie between 0.09% and 0.51%, so the spread of 0.42% fits the window with a monotonic ss_cold. The largest step at ff_hot stays at 0.627%, because it is the 15 to 16 carry of the fine array, where four bits turn off and one turns on. The 7 to 8 carry steps 0.618% (diagnostic ramp run). The coarse ratio cannot move a fine carry, so this attempt fails.

Attempt 2 added a second stack per bit from TOP to the bottom plate, driven by a local inverter from a new VDD port, so that an off bit's plate is tied to TOP. The tie stack was a copy of the ground stack (four 0.15u/0.13u devices each), the first unit of every bit was enlarged by 1.73 fF for the junctions and channel of the on tie stack, and rho was set for half an LSB at tt. The bits are binary at tt, but at ff_hot they are about 1 fF heavier, because the on tie stacks of the off bits inject gate current into TOP (15 pA per 0.3u/0.13u device at 1.32 V and 70 C, twice that per 0.1 V of supply). The largest step at ff_hot is 0.611%, so this attempt fails. A further dummy gate on TOP for each on bit makes the gate current the same for every code, and a diagnostic run shows binary bits within 0.05 fF at every corner. It was not kept, because the injected current then changes the whole node by 0.24% per 0.1 V of supply at ff_hot, about twice the first cut, and raises the hot loss to about 5 fF at every code, against about 2 fF at code 53 in the first cut (see the note on tie-switch gate current).

Attempt 3 keeps the floating plates and shortens every stack to six devices. At ff_hot the loss is about 1 fF for each off bit, so the carry over t bits steps about (t - 1) fF too much. The first unit of bits 2, 3 and 4 is made smaller by 0.85, 2.60 and 6.13 fF, the excess that its carry shows at ff_hot, and the base grows from 21.63u to 21.666u squares to keep 2.42 pF at code 53. Every carry at ff_hot then steps one LSB within 0.02 fF (diagnostic ramp run), and at tt and ss_cold the carries step less. Rho is centred on the three corners as in attempt 1. This attempt meets every trim row and stays monotonic at every corner. It is kept.

## Conclusion

The off-bit loss at 70 C is kept and compensated, because removing it with a tie switch brings in gate current that depends on the supply. The short units make the fine array binary at ff_hot, where the loss is largest, and the centred coarse ratios take the 0.44% movement of the boundaries. Six devices per stack change C(31)/C(0) at ff_hot by 0.02% against twelve (diagnostic ramp runs), so a longer stack is not needed. The design is described in the trim design document.
