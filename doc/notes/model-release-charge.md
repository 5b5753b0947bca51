# Model blind to the charge left by the reset switch

## Symptom

In a copy of the design with the six reset devices (S5 and S6) drawn 5 um wide instead of 0.5 um, the model bench missed model_period at tt with 2.03% (model 30.671 us, transistors 31.305 us, `signoff sim signoff/koho_tick.toml model --corner tt` on the copy). The node run reported the cause itself: the straight ramp started 5.23 mV below the residue, against 0.09 mV with the drawn switches.

## Cause

The model started each ramp from the residue I_C·r_on that the closed switch leaves. The channel and overlap charge that the switch dumps on the capacitor as it opens was measured by the node run but not passed to the model, so a circuit change that the block runs saw in full still moved the transistor period alone.

## Fix

The node run's release step, times the capacitance at the code, is now the model parameter q_release (with tc_q_release), and the model lowers the start of each ramp by q_release/C. With the drawn switches it is -0.21 fC at tt and adds 0.03% to the model period (model_period 0.125% instead of 0.092%). The planted fault of the model row is a wiring slip in the top level instead, which the block runs cannot see because they wire each cell themselves.
