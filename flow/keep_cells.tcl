# Protect the hand-placed cells

# connect supplies first
# A cell marked do not touch is skipped by every later global connection.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# mark the delay cells and the clock buffers
# The floorplan removes buffers, and the delay cells are buffers in Liberty.
# Their propagation delay sets the break-before-make dead time.
foreach name {u_pa_delay u_pb_delay} {
  set instance [get_cells $name]
  if {[llength $instance] != 1} {
    error "keep_cells: no instance $name in the netlist"
  }
  set_dont_touch $instance
}
foreach name {u_clk_buffer u_count_buffer} {
  set_dont_touch [get_cells -quiet $name]
}
