# Gate current of a tie switch on the capacitor node

## Symptom

With a second stack per trim bit that ties an off bit's bottom plate to TOP, the trimdac bench showed binary bits at tt and ss_cold, but at ff_hot every bit was about 1 fF heavier and the largest step was 0.611% against 0.6% (`signoff sim signoff/koho_tick.toml trimdac --corner ff_hot`, schematic, attempt 2 in the note on floating-plate leakage).

## Cause

The tie stack of an off bit is on, with its gates at VDD and its channel at the ramp voltage. The lv NMOS model carries gate tunnelling current from the gate into the channel, 1.5 pA per 0.3u/0.13u device at tt and 1.2 V and 15.5 pA at ff, 1.32 V and 70 C, and the current about doubles for every 0.1 V of gate voltage. That current flows into TOP and speeds the ramp only for the bits that are off, so the bits are no longer binary at ff_hot. The ground stack of an on bit injects into its own grounded plate, which does not matter.

The tie does not remove the plate loss either. The off ground stack still leaks from TOP through the tie, so the loss only becomes the same in both states when the off tie stack of an on bit leaks as much.

## What was tried

A dummy gate on TOP for every on bit (a copy of the tie stack's devices with drain and source on TOP, driven by the bit line) makes the injected current the same for every code. A single device of the same gate area does not match the narrow devices and leaves the bits 2.7 fF apart between tt and ff_hot. With one dummy per tie device the bits are binary within 0.05 fF at every corner, but the whole node then moves by 0.24% per 0.1 V of supply at ff_hot, about twice as much as without the tie, which would raise the supply sensitivity. A lower gate level for the tie stacks would cut the current, but it needs a reference that stays near 0.9 V from 1.08 V to 1.32 V. These figures come from ngspice runs of scratch decks outside the project (schematic).

## Fix

The tie switch was dropped. The bottom plates float as before, and the carries are compensated by short units (see the trim design document).
