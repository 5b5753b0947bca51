# Slow CMP edge on the phase net

## Symptom

Once the SDC gave CMP its real edge, the slow-corner timing of the routed design listed slew violations beyond the CMP receivers. With the present logic the first flow run (`signoff sim signoff/koho_tick.toml flow`, routed design at the slow Liberty corner) listed seven: u_phase/A at 20 ns against the Liberty limit of 2.5 ns, and the phase net at 2.98 ns on the output of u_phase (sg13g2_inv_1) and on the five inputs that it drives (u_run, u_enable, u_pa, u_pb and u_clk). The logic before it showed the same on its phase gate, an sg13g2_nor2b_1, at 2.93 ns.

## Cause

CMP comes straight from kt_schmitt. A copy of the delay bench deck with Y loaded by three sg13g2_inv_1 and 5 fF, run in ngspice on the extracted kt_schmitt with a 2 ns step, gave 20% to 80% edges of 18.5 ns falling and 7.3 ns rising at tt, and 17.7 ns falling and 10.4 ns rising at ss_cold. The dead-time bench, which feeds the extracted kt_schmitt a ramp at the comparator's own edge rate and loads it with u_phase and the top level's wiring, gives 6.6 ns rising and 14.9 ns falling at tt, 10.2 and 14.8 ns at ss_cold, and 8.8 and 27.8 ns at ff_hot (schmitt_rise_ns and schmitt_fall_ns of `signoff sim signoff/koho_tick.toml deadtime` at each corner, extracted kt_schmitt and kt_cmp). The SDC therefore sets a 20 ns input transition at the slow Liberty corner and 31 ns at the fast one. With such an edge on its input, a gate of the smallest drive cannot drive five loads within the limit. The earlier flow mended this with a floorplan hook that upsized the phase gate, so the routed netlist was not the one that the transistor benches simulate.

## Fix

The phase inverter is placed in the RTL at drive strength 2 (u_phase is sg13g2_inv_2, two transistors as before), so the benches simulate the gate that the flow routes. The phase net stays within the limit at both corners, and the flow changes no cell.

In the revised logic the phase net drives six inputs (u_hold, u_ready, u_run, u_pa, u_pb and u_clk). In the routed logic of commit 6510614 its slew is 2.31 ns at the slow Liberty corner and 2.47 ns at the fast one, against the limit of 2.51 ns (OpenSTA on 6_final.odb with its SPEF after `signoff sim signoff/koho_tick.toml flow`). The fast corner sits within 0.04 ns of the limit, because its 31 ns input edge lengthens the output edge of u_phase, so little room is left for another load on the phase net.

CMP is now the clock of both latches. The timer takes the slew of the propagated clock from the same input transition, so the latch gates and the phase drivers are timed with the real edge.

u_phase/A still sees 20 ns or 31 ns, because no kit cell accepts an edge that slow. The bench prints it as cmp_slew_pins and leaves it out of the violation count. It leaves out only that slew, and every other limit on the pin still counts. The transistor-level benches run kt_ctrl from the real Schmitt trigger output, so they cover how this gate behaves on that edge.
