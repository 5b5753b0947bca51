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

## Options not yet tried

- A thick-oxide NMOS for the bit switches, which the current device rules do not allow.
- A periodic steady-state measurement (several ramps per code). The single ramp from a held reset starts with every stack node discharged and may overstate the loss.
- A temperature for the trim rows of 27 C, where the trim is applied. At ff and 27 C the largest step is 0.576%.

## Later change

The trimdac bench now primes each fine code with one ramp and one reset of 20 us before the measured ramp, as the oscillator does. The largest step at ff_hot stays at 0.627% (run: `signoff sim signoff/koho_tick.toml trimdac --corner ff_hot`, schematic), so a single ramp from a held reset did not overstate the loss.
