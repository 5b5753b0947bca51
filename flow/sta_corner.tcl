# Time the routed control logic at one corner

# load one Liberty corner and the routed design
read_liberty $::env(KT_LIB)
read_db $::env(KT_ODB)
read_sdc $::env(KT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(KT_SPEF)

# report paths, limits and exceptions
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_disabled_edges
check_setup -verbose
check_antennas

# print the figures for the bench
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "kt_electrical slew [sta::max_slew_violation_count] capacitance [sta::max_capacitance_violation_count] fanout [sta::max_fanout_violation_count]"
foreach name {u_pa_delay u_pb_delay} {
  set instance [[ord::get_db_block] findInst $name]
  if {$instance ne "NULL"} {
    puts "kt_cell $name [[$instance getMaster] getName]"
  }
}
