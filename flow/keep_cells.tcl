# Floorplan hook that keeps the synthesised netlist

# connect supplies
# A cell marked do not touch is skipped by every later global connection.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# mark every cell and signal net do not touch
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  $instance setDoNotTouch 1
  incr cells
}
set nets 0
foreach net [$block getNets] {
  if {[$net getSigType] eq "SIGNAL"} {
    $net setDoNotTouch 1
    incr nets
  }
}
if {$cells == 0 || $nets == 0} {
  error "keep_cells: no cell or signal net to keep"
}
puts "keep_cells: $cells cells and $nets signal nets marked do not touch"
