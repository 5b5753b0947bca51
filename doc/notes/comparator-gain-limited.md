# Comparator delay limited by first-stage gain

## Symptom

The first kt_cmp, a PMOS pair into an NMOS mirror with soft clamps on the first-stage output, took 560 ns on the rising edge and 340 ns on the falling edge at tt, at a ramp of 16.5 mV/us. Shrinking every device brought both edges to about 220 ns, still above the 150 to 180 ns that the design aims at.

## Cause

The first stage reached a gain of only 12 to 19, set by the clamps and the output resistance of the short devices, with 4 to 6 fF on FIRST. FIRST therefore followed the input almost statically at about 0.2 mV/ns. The second stage needs FIRST to move 40 to 50 mV before OUT slews, because 40 nA is all that pulls OUT up, so each edge waited 200 ns or more for overdrive. Longer devices raised the gain a little but added capacitance and were slower.

A single 6u/10u tail device also carried 50 nA instead of 60 nA from VBP, because the narrow VBP unit has a lower threshold. Six unit devices in parallel carry the intended current.

## Fix

A small PMOS gate (XMFF, about 1 fF) couples OUT into MIRROR. An edge on OUT moves MIRROR the same way, so XM4 pushes FIRST further along the edge. The coupling acts only during edges and sets no DC hysteresis. The worse edge went from 250 ns to 104 ns at tt, and the delay bench gives 162 ns at ss_cold and 87 ns at ff_hot.
