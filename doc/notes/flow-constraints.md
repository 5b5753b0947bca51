# Constraints of the first flow run

## Symptom

The first SDC gave positive slack at both corners, but check_setup on the routed design listed nine inputs without an input delay, eight unconstrained outputs (T0 to T2 and B0 to B4), an unclocked latch gate (u_run_latch/GATE) and a combinational loop that the timer had cut at a point of its own choice.

## Cause

EN, BGOOD and the trim pins were cut with full false paths, so nothing bounded them and nothing timed the run latch. CMP had a 1 ns input transition instead of the Schmitt trigger's tens of nanoseconds. The output delay was set against the rising edge of CMP only, so an output launched by a rising edge had the whole period to settle, not 100 ns.

## Fix

The SDC now constrains each input as what it is:

| input | constraint |
|---|---|
| CMP | clock cmp, 30.5 us period, 20 ns input transition |
| EN | clock en, the gate of the run latch, asynchronous to cmp; both crossings bounded to 100 ns with set_max_delay -ignore_clock_latency and no hold check |
| BGOOD, TRIM6 to TRIM0 | input delay 0 against both edges of cmp, so a change settles within 100 ns; no hold check |

The output delay is set against both edges of cmp, so every output must settle within 100 ns of the edge that moves it. The break-before-make loop is cut in the SDC at the pa_delayed input of the PB gate. The bench now stops with an error when check_setup reports a warning or when the timer cuts a loop itself, because the slack of a design with a constraint gap says nothing.

OpenSTA reports no pulse width check on a clock that a path exception starts from, and the crossing bounds start from both clocks. The bench therefore checks pulse widths in a second OpenSTA session (flow/sta_pulse.tcl) that reads the same SDC without its path exceptions, which no pulse width check depends on. Its violators count in flow.violations, and the worst pulse width slack at each corner is printed.
