# Mirror run on the bias's zero-current state

## Symptom

At ss_cold the model bench stopped in its second mirror run (20 °C) with "resistor current -1.162e-10 A at coarse code 0: the bias is not running" (`signoff sim signoff/koho_tick.toml model --corner ss_cold`, schematic bias, extracted mirror bank).

## Cause

The mirror run took each coarse code and charge level as an operating point of its own, from the nodesets of the running bias. With the whole string shorted (coarse code 0) at ss, 1.08 V and 20 °C, dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point, which settles the beta multiplier in its zero-current state. Repeating the operating point in the same run gave the same state three times. The other coarse codes converged at once.

## Fix

The points are now one nested DC sweep (charge level inside, coarse code outside, from code 3 down to 0 in quarter steps of a control voltage that raises one trim pin at a time), so every point starts from the converged point before it. Coarse code 0 then gives 34.70 nA and 5.915 MOhm at that corner, and the sweep runs in 1.5 s instead of 15 s. The bench still fails if any point carries less than 5 nA through the resistor.
