# Stock flow on the control logic

## Symptom

The first runs of the stock flow on kt_ctrl stopped in three places. The power grid step refused a core of 55 µm (PDN-0185, no room for the TopMetal2 straps). The supply pins of the delay cells were left unconnected, with ODB-0383 warnings, once the cells were marked do not touch. The clock tree step crashed with a segmentation fault while it balanced the latency of clock cmp, after it had listed the phase, PA, PB and both delayed phase nets as clock nets.

Once CMP became a real clock again for the two latches, the clock tree step on the placed design stopped with ODB-0370 ("Attempt to disconnect term GATE_N of dont_touch instance u_ready") after it had found the phase net with 4 sinks. With the phase net alone left out of CTS, it went on to build trees on pa_delayed and pb_delayed and stopped in the same way at u_rb. Both are OpenROAD runs of clock_tree_synthesis with the stock arguments on 3_place.odb of the revised logic.

## Cause

The platform's grid puts TopMetal2 straps at a pitch of 75.6 µm with an offset of 13.6 µm, which a small core cannot hold. Every global connection skips an instance that is marked do not touch, and the platform connects supplies only in its grid step, after the floorplan has marked them. The tree builder traces the clock from CMP through every gate, whether or not the timer still calls the pin a clock, so it follows the phase into the cross-coupled break-before-make pair and round its loop. It builds a tree on every net with two loads or more, and it does not look at the do not touch mark of a net.

## Fix

The die is 120 µm square with the core 17.5 µm inside it. The floorplan hook (flow/keep_cells.tcl) connects VDD and VSS before it marks any cell.

A hook before CTS (flow/skip_clock_trees.tcl, PRE_CTS_TCL) hands every net marked do not touch to set_cts_config -skip_nets. CTS then skips the root net CMP (CTS-0042), finds no clock net and adds nothing. flow/run_flow.py reads the CTS log and fails unless the hook has run and CTS reports 0 clock nets. The cell-by-cell check against the synthesised netlist catches any cell that a later step adds.
