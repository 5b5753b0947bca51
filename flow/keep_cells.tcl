# Floorplan hook for the hand-placed cells

# size up the phase driver
# The phase is a clock net, which repair_design leaves alone. Fed by the 20 ns
# CMP edge, a gate of the smallest drive puts 2.9 ns on it at the slow corner,
# beyond the Liberty limit of 2.5 ns.
set phase_net [get_nets -of_objects [get_pins u_clk_enable/GATE_N]]
set phase_driver [get_cells -of_objects [get_pins -of_objects $phase_net -filter "direction == output"]]
set phase_master [get_property $phase_driver ref_name]
if {![regsub {_1$} $phase_master {_2} stronger] || [llength [get_lib_cells -quiet $stronger]] == 0} {
  error "keep_cells: no stronger cell than $phase_master for the phase driver"
}
replace_cell $phase_driver $stronger

# connect supplies
# A cell marked do not touch is skipped by every later global connection.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# mark the delay cells, the phase driver and the clock buffers
# The floorplan removes buffers, and the delay cells are buffers in Liberty.
# Their propagation delay sets the break-before-make dead time.
foreach name {u_pa_delay u_pb_delay} {
  set instance [get_cells $name]
  if {[llength $instance] != 1} {
    error "keep_cells: no instance $name in the netlist"
  }
  set_dont_touch $instance
}
set_dont_touch $phase_driver
foreach name {u_clk_buffer u_count_buffer} {
  set_dont_touch [get_cells -quiet $name]
}
