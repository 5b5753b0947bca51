# Slow CMP edge on the phase clock net

## Symptom

Once the SDC gave CMP its real edge, the slow-corner timing of the routed design listed seven slew violations. Two were the CMP receivers, at 20 ns against the Liberty limit of 2.5 ns. The other five were the phase net, at 2.93 ns on the sg13g2_nor2b_1 output and on the four gates it drives (both break-before-make gates, the clock gate and the enable latch).

## Cause

CMP comes straight from kt_schmitt. A copy of the delay bench deck with Y loaded by three sg13g2_inv_1 and 5 fF, run in ngspice on the extracted kt_schmitt with a 2 ns step, gave 20% to 80% edges of 18.5 ns falling and 7.3 ns rising at tt, and 17.7 ns falling and 10.4 ns rising at ss_cold. The SDC therefore sets a 20 ns input transition. With that edge on its input, the smallest NOR gate cannot drive the phase net within the limit. The phase net carries the cmp clock, and repair_design never resizes a clock net, so the stock flow left it as synthesised.

## Fix

The floorplan hook (flow/keep_cells.tcl) replaces the driver of the enable latch's GATE_N with the next drive strength of the same cell and marks it do not touch. The phase net then stays within the limit at both corners.

The two CMP receivers still see 20 ns, because no kit cell accepts an edge that slow. The bench prints them as cmp_slew_pins and leaves them out of the violation count. It leaves out only their slew, and every other limit on those pins still counts. The transistor-level benches run kt_ctrl from the real Schmitt trigger output, so they cover how these gates behave on that edge.

If the RTL placed the phase gate by hand at drive strength 2, the hook would not be needed.
