# KOHO-TICK control logic constraints

# phase clock
# CMP is the Schmitt trigger output, one edge per phase of about 15 us, with
# phase A while CMP is high. u_phase inverts it onto the gate of u_ready
# (transparent in phase A), and u_pa, the PA delay chain and u_ra carry it on
# to the gate of u_hold (transparent while RA holds C1), so CMP is the clock
# of both latches. The clock is propagated, so the delay of u_phase on the
# slow edge and the wiring of the phase net are part of every latch and
# output path.
set clk_period 30500
set half_period [expr {$clk_period / 2}]
create_clock -name cmp -period $clk_period -waveform [list 0 $half_period] [get_ports CMP]
set_propagated_clock [get_clocks cmp]

# Schmitt trigger edge
# Into u_phase and its wiring the extracted kt_schmitt gives 20% to 80% edges
# of 7 to 15 ns at tt and ss_cold, and 9 ns rising and 28 ns falling at
# ff_hot, far beyond the 2.5 ns that the Liberty tables reach. The flow bench
# times its slow corner with 20 ns and its fast corner with 31 ns through
# KT_CMP_EDGE, and the stock flow's own steps take 20 ns. The timer takes the
# slew of a propagated clock from the port's input transition.
if {[info exists ::env(KT_CMP_EDGE)]} {
  set cmp_edge $::env(KT_CMP_EDGE)
} else {
  set cmp_edge 20
}
set_input_transition $cmp_edge [get_ports CMP]

# enable
# EN is asynchronous to CMP and may be low for as little as 3 us, which the
# logic bench drives inside phase B. Its virtual clock, low and high for 3 us
# each, only gives EN an input delay. Every path from EN is bounded or cut
# further down.
create_clock -name en -period 6000 -waveform {3000 6000}
set_input_delay 0 -clock en [get_ports EN]
set_input_delay 0 -clock en -clock_fall -add_delay [get_ports EN]

set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# derates of the specification
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# input drive
# BGOOD comes from an inverter in kt_bias, EN and the trim code from outside.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {EN TRIM6 TRIM5}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports BGOOD]

# output loads
# Gate charge at tt plus the estimated wiring: S1 and S2 (or S3 and
# S4) take 2.7 fF, S5 or S6 2.4 fF and each coarse resistor switch 0.8 fF, and
# the enable gates of kt_bias and kt_cmp on RUN take 21 fF. CLK and RDY leave
# the oscillator and carry the fixture's loads.
set_load 0.006 [get_ports {PA PB RA RB}]
set_load 0.025 [get_ports RUN]
set_load 0.002 [get_ports {T0 T1 T2}]
set_load 0.02 [get_ports CLK]
set_load 0.01 [get_ports RDY]

# switch budget after each CMP edge
# Every output must settle within 100 ns of the CMP edge that moves it, a
# third of the comparator and Schmitt trigger budget. The phase reaches PA,
# PB, RA, RB, RUN and CLK through gates, where the timer times the clock as
# data, and RDY follows u_ready once its gate opens. Both edges of CMP
# launch, so the output delay is set against both. CLK follows the phase
# through u_clk_gate and u_clk.
set budget 100
set output_max [expr {$half_period - $budget}]
set_output_delay -max $output_max -clock cmp [all_outputs]
set_output_delay -max $output_max -clock cmp -clock_fall -add_delay [all_outputs]
set_output_delay -min 0 -clock cmp [all_outputs]
set_output_delay -min 0 -clock cmp -clock_fall -add_delay [all_outputs]

# cut the break-before-make loop
# PB rises after PA has fallen, through u_pa from its A input, u_pa_delay1,
# u_pa_delay2 and u_pb from its A input. PA rises after PB has fallen,
# through u_pb from its B_N input, u_pb_delay1, u_pb_delay2 and u_pa from its
# B input. The loop runs through both delay chains and the last arc of each
# release path, so any single cut opens one of them. The cut is at u_pa/B,
# where the timer breaks the loop by itself. The PA release is therefore
# timed up to pb_delayed and on through u_rb to RB, and only the arc from B
# to Y of u_pa is left out. The dead-time bench simulates that arc on
# transistors.
set_disable_timing -from B -to Y [get_cells u_pa]

# cut the hold loop
# hold reaches its own gate through u_keep, u_go and u_ra. It changes only
# while RA is high, where RA stays high whatever go does, RUN and CLK follow
# the phase or ready, and a rise of EN reaches keep along u_keep/A, which
# stays timed. The loop is therefore cut at u_keep/B.
set_disable_timing -from B -to X [get_cells u_keep]

# BGOOD and the trim code against the switch budget
# BGOOD rises once the bias current flows and the trim code is static while
# the oscillator runs, so neither keeps a hold check. A change at any time
# must still reach the outputs within the budget above. A fall of BGOOD
# reaches RDY and RUN through the resets of u_ready and u_hold, whose arcs
# the timing script enables.
set slow_inputs [get_ports {BGOOD TRIM6 TRIM5}]
set_input_delay 0 -clock cmp $slow_inputs
set_input_delay 0 -clock cmp -clock_fall -add_delay $slow_inputs
set_false_path -hold -from $slow_inputs

# BGOOD at the latches
# BGOOD clears both latches and is asynchronous to CMP, so its recovery and
# removal at the latch resets and its path through u_go into u_ready are not
# timed. A release of BGOOD near a closing edge cannot move keep, because
# u_hold can leave its reset value only while EN is high and keep is high
# anyway, and u_ready then rises in that phase A or the next.
set_false_path -from [get_ports BGOOD] -to [get_pins {u_hold/RESET_B u_ready/RESET_B u_ready/D}]

# EN against the switch budget
# A change of EN must reach RUN and RA within the budget, far inside its
# shortest pulse, and keeps no hold check against CMP. The bound adds back
# the output delay, which the timer subtracts.
set_max_delay [expr {$output_max + $budget}] -from [get_clocks en] -to [all_outputs]
set_false_path -hold -from [get_clocks en]

# EN at the latches
# u_hold takes EN while RA is high, and u_ready takes go, which EN moves while
# hold is low, through phase A. EN is asynchronous to both gates, so these
# paths are not timed. The logic bench drives falls of EN in both phases.
set_false_path -from [get_clocks en] -to [get_pins {u_hold/D u_ready/D}]
