# Flip-flops clocked by the phase edge

## Symptom

The first kt_ctrl held RUN for the end of phase B with a flip-flop clocked by the phase, and opened the CLK gate with a flip-flop clocked by its falling edge. In the reduced deck of comparator, Schmitt trigger, switches and logic, the transient stopped at the first phase swap (17 us) in most runs.

## Cause

The phase comes from the Schmitt trigger, whose output edge takes tens of ns. Both flip-flops were clocked by that slow edge. With them removed, the same deck ran past 150 us.

## Fix

RUN and the clock enable were first made set-reset loops of plain gates, RUN = EN or (RUN and not CMP). Those loops held X in a logic simulation that started with EN low, and synthesis reported them as logic loops. They are now kit latches with reset, and no flip-flop or latch is clocked by CMP itself.

| signal | cell | D | gate | reset (active low) |
|---|---|---|---|---|
| RUN | sg13g2_dlhrq_1 | high | EN | EN or not CMP |
| clock enable | sg13g2_dllrq_1 | high | open while the phase is low (phase A) | RUN and BGOOD |

A fall of EN in phase A clears RUN at once. In phase B the reset stays released until CMP rises at the end of the phase. The clock enable can only open in phase A, so the first CLK pulse is a whole phase B.

The ready counter (five sg13g2_dfrbpq_1 bits and one for RDY, reset by RUN and BGOOD) is clocked by its own sg13g2_buf_1 after the gated phase. Its clock edge therefore comes from two kit gates and never from the Schmitt trigger output. With this logic the full oscillator runs every case measured at tt with the 20 ns step.

## Latches mapped from always_latch

Yosys maps an always_latch with a reset term into sg13g2_dlhq_1 with the reset folded into its gate and data, so gate and data change together when the reset arrives. The two latches are therefore placed by hand with (* keep *).

## Counter that stayed unknown

The first ready counter was written with always_ff and an asynchronous reset. The reset test left RDY at X in every case, because RUN and BGOOD were already low at time zero and the always_ff block, which waits for a falling edge of the reset, never saw one. The counter bits are now kit flip-flops placed by hand, whose models respond to the reset level.

## Later

The latches and the ready counter were removed when the logic was cut to gates (doc/notes/clock-enable-phase-b.md). RUN is now EN or the phase, which holds it through phase B without a latch, and no cell of kt_ctrl is clocked.
