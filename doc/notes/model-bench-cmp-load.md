# Model bench node run on the old logic's CMP load

## Symptom

After kt_ctrl was cut to gates, `signoff sim signoff/koho_tick.toml model --corner tt` stopped in its first node run with "unknown subckt: xload_clear run_clear run cmp vdd 0 sg13g2_nand2b_1", and the bench gave no model_period figure.

## Cause

The node run loads the Schmitt trigger output with the gates that the logic puts on CMP. It still named the two input gates of the logic with latches (sg13g2_nor2b_1 and sg13g2_nand2b_1). The netlist that signoff hands to the bench defines only the kit cells that the listed blocks use, and the cut logic uses neither.

## Fix

The node run now loads CMP with one sg13g2_inv_1 and 1 fF, as build/rtl/kt_ctrl.sp has u_phase and its wire. The model row then met at tt with 0.066% (model 30.566 us, transistors 30.586 us, from the model against the whole oscillator with the comparator, the Schmitt trigger and the mirror bank extracted).
