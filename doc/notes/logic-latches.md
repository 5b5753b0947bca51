# Flip-flops clocked by the phase edge

## Symptom

The first kt_ctrl held RUN for the end of phase B with a flip-flop clocked by the phase, and opened the CLK gate with a flip-flop clocked by its falling edge. In the reduced deck of comparator, Schmitt trigger, switches and logic, the transient stopped at the first phase swap (17 us) in most runs.

## Cause

The phase comes from the Schmitt trigger, whose output edge takes tens of ns. Both flip-flops were clocked by that slow edge. With them removed, the same deck ran past 150 us.

## Fix

RUN and the clock enable are now set-reset latches of plain gates: RUN = EN or (RUN and not CMP), and the clock enable is set in phase A while RUN and BGOOD are high. Their behaviour is the same as before. The ready counter, which needs flip-flops on CLK, is not built yet.
