# KOHO-TICK control logic constraints

# oscillator phase
# CMP is the Schmitt trigger output, one edge per phase of about 15 us. The
# stock flow reads the first clk_period of this file as its synthesis target.
set clk_period 30500
set half_period [expr {$clk_period / 2}]
create_clock -name cmp -period $clk_period [get_ports CMP]

# Schmitt trigger edge
# Into three inverters and 5 fF the extracted kt_schmitt gives 20% to 80%
# edges of 18 ns falling and 7 to 10 ns rising at tt and ss_cold, far beyond
# the 2.5 ns that the Liberty tables reach.
set_input_transition 20 [get_ports CMP]

# run latch gate
# EN opens the run latch, so it is a clock of its own, asynchronous to CMP.
# The period only sets the pulse width that the latch is checked for, and
# assumes that EN holds each level for at least half a phase period.
create_clock -name en -period $clk_period [get_ports EN]

set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# time the latch and flip-flop resets
# CMP clears RUN through the reset pin at the end of phase B, and RUN resets
# the counter and the clock enable, so those arcs are real paths.
set ::sta_preset_clear_arcs_enabled 1

# derates of the specification
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# input drive
# BGOOD comes from an inverter in kt_bias, EN and the trim code from outside.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports BGOOD]

# output loads
# The switch drivers and RUN see the gates of kt_switches, kt_bias and
# kt_cmp, and CLK and RDY leave the oscillator.
set_load 0.01 [get_ports {RUN PA PB RA RB T0 T1 T2 B0 B1 B2 B3 B4}]
set_load 0.02 [get_ports {CLK RDY}]

# switch budget after each CMP edge
# Every output must settle within 100 ns of the CMP edge that moves it, a
# third of the comparator and Schmitt trigger budget. Both edges of CMP
# launch, so the output delay is set against both.
set budget 100
set output_max [expr {$half_period - $budget}]
set_output_delay -max $output_max -clock cmp [all_outputs]
set_output_delay -max $output_max -clock cmp -clock_fall -add_delay [all_outputs]
set_output_delay -min 0 -clock cmp [all_outputs]
set_output_delay -min 0 -clock cmp -clock_fall -add_delay [all_outputs]

# cut the break-before-make loop
# PA, PB and their delay cells form a loop. It is cut at the input of the PB
# gate that takes pa_delayed, so the release of PB after pa_delayed is not
# timed. It runs through the same cells as the release of PA after
# pb_delayed, which stays timed to RA.
set pb_driver [get_pins -of_objects [get_nets -of_objects [get_pins u_pb_delay/A]] -filter "direction == output"]
set pb_gate [get_full_name [get_cells -of_objects $pb_driver]]
set loop_cut {}
foreach pin [get_pins -of_objects [get_nets -of_objects [get_pins u_pa_delay/X]] -filter "direction == input"] {
  if {[get_full_name [get_cells -of_objects $pin]] eq $pb_gate} {
    lappend loop_cut $pin
  }
}
if {[llength $loop_cut] != 1} {
  error "kt_ctrl.sdc: no single pa_delayed input on the PB gate $pb_gate"
}
set_disable_timing $loop_cut

# BGOOD and the trim code against the switch budget
# BGOOD rises once the bias current flows and the trim code is static while
# the oscillator runs, so neither keeps a hold check. A change at any time
# must still reach the registers and outputs within the budget above.
set slow_inputs [get_ports {BGOOD TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0}]
set_input_delay 0 -clock cmp $slow_inputs
set_input_delay 0 -clock cmp -clock_fall -add_delay $slow_inputs
set_false_path -hold -from $slow_inputs

# EN to CMP crossings
# RUN, launched by EN, and the CMP clear of the run latch cross between the
# two clocks. Each keeps the switch budget and no hold check. Against the
# outputs the bound adds back the output delay, which the timer subtracts.
set_max_delay $budget -ignore_clock_latency -from [get_clocks en] -to [get_clocks cmp]
set_max_delay [expr {$output_max + $budget}] -ignore_clock_latency -from [get_clocks en] -to [all_outputs]
set_false_path -hold -from [get_clocks en] -to [get_clocks cmp]
set_max_delay $budget -ignore_clock_latency -from [get_clocks cmp] -to [get_clocks en]
set_false_path -hold -from [get_clocks cmp] -to [get_clocks en]
