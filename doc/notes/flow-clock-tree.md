# Stock flow on the control logic

## Symptom

The first runs of the stock flow on kt_ctrl stopped in three places. The power grid step refused a core of 55 µm (PDN-0185, no room for the TopMetal2 straps). The supply pins of the delay cells were left unconnected, with ODB-0383 warnings, once the cells were marked do not touch. The clock tree step crashed with a segmentation fault while it balanced the latency of clock cmp, after it had listed the phase, PA, PB and both delayed phase nets as clock nets.

## Cause

The platform's grid puts TopMetal2 straps at a pitch of 75.6 µm with an offset of 13.6 µm, which a small core cannot hold. Every global connection skips an instance that is marked do not touch, and the platform connects supplies only in its grid step, after the floorplan has marked them. The tree builder traced the clock from CMP through every gate, so it followed the phase into the cross-coupled break-before-make pair and round its loop.

## Fix

The die is 120 µm square with the core 17.5 µm inside it. The floorplan hook (flow/keep_cells.tcl) connects VDD and VSS before it marks any cell. The present logic holds no latch or flip-flop, and the SDC gives CMP and EN virtual clocks, so the tree builder finds no clock net (CTS-0083) and adds nothing.
