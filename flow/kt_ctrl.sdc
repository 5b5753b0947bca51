# KOHO-TICK control logic constraints

# comparator clock
# CMP is the Schmitt trigger output, one edge per phase of about 15 us.
set clk_period 30500
create_clock -name cmp -period $clk_period [get_ports CMP]
set_clock_uncertainty -setup 0.5 [get_clocks cmp]
set_clock_uncertainty -hold 0.1 [get_clocks cmp]
set_input_transition 1.0 [get_ports CMP]

# time the latch and flip-flop resets
# CMP clears RUN through the reset pin at the end of phase B, and RUN
# resets the counter, so those arcs are real paths from CMP.
set ::sta_preset_clear_arcs_enabled 1

# derates of the specification
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# input drive
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

# EN and BGOOD are asynchronous to CMP
# They open and reset the run latches at any time, and the oscillator takes
# several phases to respond, so no path from them is timed.
set_false_path -from [get_ports {EN BGOOD}]

# TRIM6 to TRIM0 are static while the oscillator runs
set_false_path -from [get_ports {TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0}]

# output loads
# The switch drivers and RUN see the gates of kt_switches, kt_bias and
# kt_cmp, and CLK and RDY leave the oscillator.
set_load 0.01 [get_ports {RUN PA PB RA RB T0 T1 T2 B0 B1 B2 B3 B4}]
set_load 0.02 [get_ports {CLK RDY}]

# output budget
# Every switch edge must land within 100 ns of its CMP edge, a third of the
# delay budget of the loop.
set_output_delay -max [expr {$clk_period / 2 - 100}] -clock cmp [all_outputs]
set_output_delay -min 0 -clock cmp [all_outputs]
