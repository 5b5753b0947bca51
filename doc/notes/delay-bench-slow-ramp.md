# Delay bench too short for a slow ramp

## Symptom

At the crossing of slow transistors with fast passives (ss, 1.08 V, 0 °C, bcs passives), the delay bench reported that the rising and falling cases at 400 mV were not timed, so the delay row had no value (`make crossings`, case delay_ss_cold_bcs).

## Cause

Each case ran for a time set by the crossing level divided by 11 mV/us. At that crossing the bias current is low and the mirror charges the 2.42 pF ramp at about 9.5 mV/us, so the ramp had not reached 400 mV when the run ended.

## Fix

The run length now allows a ramp of 7 mV/us. The case gives 181 ns, against the 300 ns limit (`signoff sim crossings/koho_tick.toml delay --corner ss_cold_bcs`, extracted comparator and Schmitt trigger).
