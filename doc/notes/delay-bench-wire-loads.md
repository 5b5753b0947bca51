# Delay benches without the top level's wire loads

## Symptom

benches/delay.sp gave 175.6 ns at tt, while the whole oscillator, timed in its running loop from V1 = V2 to CMP at half the supply, took about 195 ns on the worse edge.

## Cause

The delay benches loaded the Schmitt trigger with one sg13g2_inv_2 but left out the estimated wire loads that cells/koho_tick.sp puts on the same nets: Cw_cmpout (1 fF on CMPOUT) and Cw_cmp (2 fF on CMP). The comparator's second stage slews at its tail current into a few fF, so 1 fF on CMPOUT adds about a tenth to the delay.

## Fix

benches/delay.sp, cmp_delay.sp and schmitt_delay.sp carry both loads. With them the delay deck at fs and 27 °C stopped with "timestep too small" at the falling decision of the 400 mV level, with its 50 ns step limit. Taking out any one of the four capacitors alone let that run finish. The deck now steps at most 20 ns, and at that crossing 40 ns and 20 ns gave 205.9 and 206.8 ns.

`signoff sim signoff/koho_tick.toml delay` on commit 200791b, one corner at a time, with the comparator, the Schmitt trigger and the mirror bank extracted, gave 197.8, 256.4 and 153.0 ns at tt, ss_cold and ff_hot.

## Open

The same bench at the crossing of slow NMOS with fast PMOS at 0 °C and 1.2 V (`signoff sim crossings/koho_tick.toml delay --corner sf_cold`, commit 200791b) gives 321.4 ns, over the 300 ns limit. That crossing is not one of the specification's three sign-off corners, and the circuit has not been changed for it yet.
