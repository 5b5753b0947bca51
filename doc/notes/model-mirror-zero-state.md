# Model block runs on the bias's zero-current state

## Symptom

At ss_cold the model bench stopped in its second mirror run (20 °C) with "resistor current -1.162e-10 A at coarse code 0: the bias is not running" (`signoff sim signoff/koho_tick.toml model --corner ss_cold`, schematic bias, extracted mirror bank). Once that run was mended, the node run at the same temperature stopped with "CMP made no decision in phase A0".

## Cause

The mirror run took each coarse code and charge level as an operating point of its own, from rough nodesets of the running bias. With the whole string shorted (coarse code 0) at ss, 1.08 V and 20 °C, dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point, which leaves the beta multiplier in its zero-current state. Repeating the operating point in the same run gave the same state three times. The other coarse codes converged at once.

The node run failed the same way at the same corner, with the bias in its start-up kick at the start of the transient, so the ramp never reached the comparator threshold in the 30 us window. Nodesets of every bias node taken from the mirror run, or of the resistor node as well, did not make it converge, and raising the iteration and stepping counts made the transient operating point stop too. The node that blocks it was not found.

## Fix

The mirror points are now one nested DC sweep (charge level inside, coarse code outside, from code 3 down to 0 in quarter steps of a control voltage that raises one trim pin at a time), so every point starts from the converged point before it. Coarse code 0 then gives 34.70 nA and 5.915 MOhm at that corner, and the sweep takes 1.5 s instead of 15 s. The sweep also prints the bias node voltages at the code.

The node run starts from those voltages as nodesets and runs with `rshunt=1e12`, which converges by dynamic gmin stepping at that corner. The shunt draws 0.3 pA from a ramp, 10 ppm of the charging current. The bench fails if any mirror point carries less than 5 nA through the resistor, and if a mirror or node run falls back to a transient operating point.
