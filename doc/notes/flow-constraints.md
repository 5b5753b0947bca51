# Constraints of the control logic

## Symptom

The first SDC gave positive slack at both corners, but check_setup on the routed design listed nine inputs without an input delay, eight unconstrained outputs, an unclocked latch gate and a combinational loop that the timer had cut at a point of its own choice. When the logic was cut down to gates, the SDC still named cells that no longer existed (u_pa_delay, the run latch), and its comment on the loop said that the release of PB runs through the same cells as the release of PA, which is not true of the new logic.

## Cause

EN, BGOOD and the trim pins were cut with full false paths, so nothing bounded them. CMP had a 1 ns input transition instead of the Schmitt trigger's tens of nanoseconds. The output delay was set against the rising edge of CMP only, so an output launched by a rising edge had the whole period to settle, not 100 ns.

The break-before-make loop runs through both delay chains and the last gate arc of each release path (u_pa from B, u_pb from A), so any single cut opens one release path. OpenSTA breaks every combinational loop itself when it levelises the graph, whatever arc of the loop the SDC disables, and for this netlist it breaks it at u_pa/B. With the cut in the SDC at u_pb/A, report_disabled_edges listed u_pb/A as "constraint" and u_pa/B as "loop", so both release paths lost their last arc (OpenSTA on build/rtl/kt_ctrl.v at the slow Liberty corner).

## Fix

The SDC now constrains each input as what it is:

| input | constraint |
|---|---|
| CMP | data launched at both edges of the virtual clock cmp (30.5 us), input transition of 20 ns at the slow Liberty corner and 31 ns at the fast one |
| EN | virtual clock en, low and high for 3 us each, asynchronous to cmp; every path from it is bounded to the 100 ns budget with set_max_delay, with no hold check |
| BGOOD, TRIM6, TRIM5 | input delay 0 against both edges of cmp, so a change settles within 100 ns; no hold check |

The output delay is set against both edges of cmp, so every output must settle within 100 ns of the edge that moves it. The output loads are the gate charge of the next stage at tt with the top level's wiring. The loop is cut at u_pa/B, where the timer breaks it anyway, so report_disabled_edges shows that arc as "constraint, loop" and the PB release is timed whole. The PA release is timed through u_pb and both of its delay cells to RB, and only the arc from B to Y of u_pa is left to the dead-time bench, which simulates it on transistors. The flow bench stops with an error when check_setup reports a warning or when the timer cuts a loop that the SDC does not, because the slack of a design with a constraint gap says nothing.

OpenSTA reports no pulse width check on a clock that a path exception starts from, so the bench checks pulse widths in a second OpenSTA session (flow/sta_pulse.tcl) that reads the SDC without its path exceptions. The present logic holds no register, so that session finds no check. It prints the register count, and the bench fails when registers exist but no pulse width was checked.
