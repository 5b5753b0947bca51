# Time the routed control logic at one corner

# load one Liberty corner and the routed design
read_liberty $::env(KT_LIB)
read_db $::env(KT_ODB)
read_sdc $::env(KT_SDC)
read_spef $::env(KT_SPEF)

# time BGOOD through the latch resets
# The timer leaves the arcs from RESET_B to Q out by default, and the SDC
# bounds the fall of BGOOD to RDY and RUN through them.
set sta_preset_clear_arcs_enabled 1

# report paths, limits and exceptions
report_checks -path_delay max -group_path_count 20 -format end
report_checks -path_delay min -group_path_count 20 -format end
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
check_antennas

# check the constraints
# A loop that the timer cut by itself shows in the disabled edges without the
# word constraint. Loops are left out of check_setup, which lists them even
# where the SDC cuts them.
puts "kt_section disabled"
report_disabled_edges
puts "kt_section check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -no_input_delay -generated_clocks
puts "kt_section end"

# print the electrical violators
puts "kt_section electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "kt_section end"
puts "kt_electrical slew [sta::max_slew_violation_count] capacitance [sta::max_capacitance_violation_count] fanout [sta::max_fanout_violation_count]"

# name the receivers of the CMP edge
foreach pin [get_pins -of_objects [get_nets CMP] -filter "direction == input"] {
  puts "kt_cmp_receiver [get_full_name $pin]"
}

# print the figures for the bench
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# list every cell with its master and signal connections
# Placement marks the nets that the phase clock reaches as clock nets, so
# only the supplies are left out.
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  set name [$instance getName]
  puts "kt_inst $name [$master getName] [$master getType]"
  foreach iterm [$instance getITerms] {
    set net [$iterm getNet]
    if {$net ne "NULL" && [$net getSigType] ni {POWER GROUND}} {
      puts "kt_pin $name [[$iterm getMTerm] getName] [$net getName]"
    }
  }
}
