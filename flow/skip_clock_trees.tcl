# Clock tree hook that keeps CTS off the kept nets

# skip every net marked do not touch
# The tree builder follows CMP through u_phase and every gate after it and
# builds a tree on each net with two loads or more, whatever its do not touch
# mark, so it tries to rewire the latch gates and stops on the kept cells.
set kept {}
foreach net [[ord::get_db_block] getNets] {
  if {[$net isDoNotTouch]} {
    lappend kept [$net getName]
  }
}
if {[llength $kept] == 0} {
  error "skip_clock_trees: no net is marked do not touch"
}
set_cts_config -skip_nets $kept
puts "skip_clock_trees: [llength $kept] kept nets left out of CTS"
