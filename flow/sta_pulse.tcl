# Pulse widths of the routed control logic at one corner

read_liberty $::env(KT_LIB)
read_db $::env(KT_ODB)

# read the SDC without its path exceptions
# OpenSTA reports no pulse width on a clock that a path exception starts
# from, and no pulse width check depends on a path exception.
foreach command {set_max_delay set_min_delay set_false_path set_multicycle_path} {
  rename $command {}
  proc $command {args} {}
}
read_sdc $::env(KT_SDC)
read_spef $::env(KT_SPEF)

# count the latches and flip-flops whose pulse widths are checked
puts "kt_registers [llength [all_registers]]"

# report every pulse width check
puts "kt_section pulse"
report_check_types -min_pulse_width -format end -max_count 10000 -digits 4
puts "kt_section end"
