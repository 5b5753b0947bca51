# Constraints of the control logic

## Symptom

The first SDC gave positive slack at both corners, but check_setup on the routed design listed nine inputs without an input delay, eight unconstrained outputs, an unclocked latch gate and a combinational loop that the timer had cut at a point of its own choice. When the logic was cut down to gates, the SDC still named cells that no longer existed (u_pa_delay, the run latch), and its comment on the loop said that the release of PB runs through the same cells as the release of PA, which is not true of the new logic.

When u_hold and u_ready were added, the flow bench stopped on check_setup with two unclocked latch pins and two unconstrained endpoints (`signoff sim signoff/koho_tick.toml flow` on commit 6510614 with the SDC of the gate-only logic).

## Cause

EN, BGOOD and the trim pins were cut with full false paths, so nothing bounded them. CMP had a 1 ns input transition instead of the Schmitt trigger's tens of nanoseconds. The output delay was set against the rising edge of CMP only, so an output launched by a rising edge had the whole period to settle, not 100 ns.

The gate-only SDC timed CMP as data on a virtual clock. A virtual clock reaches no pin, so the gates of the two latches had no clock, their data pins no capture edge and their pulse widths no check.

The break-before-make loop runs through both delay chains and the last gate arc of each release path (u_pa from B, u_pb from A), so any single cut opens one release path. OpenSTA breaks every combinational loop itself when it levelises the graph, whatever arc of the loop the SDC disables, and for this netlist it breaks it at u_pa/B. With the cut in the SDC at u_pb/A, report_disabled_edges listed u_pb/A as "constraint" and u_pa/B as "loop", so both release paths lost their last arc (OpenSTA on build/rtl/kt_ctrl.v at the slow Liberty corner).

## Fix

The SDC now constrains each input as what it is:

| input | constraint |
|---|---|
| CMP | propagated clock cmp on the port (30.5 us, rising at 0 and falling at 15.25 us), input transition of 20 ns at the slow Liberty corner and 31 ns at the fast one |
| EN | virtual clock en, low and high for 3 us each, asynchronous to cmp; every path from it to an output is bounded to the 100 ns budget with set_max_delay, its paths into u_hold/D and u_ready/D are cut, and it has no hold check |
| BGOOD | input delay 0 against both edges of cmp, so a change reaches the outputs within 100 ns; its recovery and removal at both latch resets and its path into u_ready/D are cut; no hold check |
| TRIM6, TRIM5 | input delay 0 against both edges of cmp; no hold check |

The clock passes u_phase to the gates of u_hold (transparent in phase B) and u_ready (transparent in phase A). The timer also carries it through u_pa, u_pb, u_run, u_clk and the delay chains, and times it as data to PA, PB, RA, RB, RUN and CLK. The output delay is set against both edges of cmp, so every output must settle within 100 ns of the edge that moves it. The output loads are the gate charge of the next stage at tt with the top level's wiring.

The path from u_hold to u_ready is timed as a latch-to-latch path. u_hold opens on the same phase edge at which u_ready closes, so its hold check is a real race. In the routed logic of commit 6510614 with these constraints it holds with 0.58 ns at the slow Liberty corner and 0.19 ns at the fast one (hold_slack_slow_ns and hold_slack_fast_ns of `signoff sim signoff/koho_tick.toml flow`), and these are the worst hold slacks of the design.

OpenSTA leaves the arcs from a reset pin to Q out by default. The timing script sets sta_preset_clear_arcs_enabled, so a fall of BGOOD is timed to RDY through u_ready and to RUN and RA through u_hold, and the bench fails when report_disabled_edges still lists a reset arc.

The loop is cut at u_pa/B, where the timer breaks it anyway, so report_disabled_edges shows that arc as "constraint, loop" and the PB release is timed whole. The PA release is timed through u_pb and both of its delay cells to RB, and only the arc from B to Y of u_pa is left to the dead-time bench, which simulates it on transistors. The flow bench stops with an error when check_setup reports a warning or when the timer cuts a loop that the SDC does not, because the slack of a design with a constraint gap says nothing.

OpenSTA reports no pulse width check on a clock that a path exception starts from, so the bench checks pulse widths in a second OpenSTA session (flow/sta_pulse.tcl) that reads the SDC without its path exceptions. It checks the gate of u_hold high and the gate of u_ready low, each about 15.25 us wide against a Liberty minimum of 3.5 ns to 4.1 ns. The bench fails when fewer pulse widths are checked than there are registers.
