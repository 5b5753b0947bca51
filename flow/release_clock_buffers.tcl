# Release the clock buffers to the tree builder

# The tree builder must split the gated clock net ahead of the CLK and
# counter buffers, which it refuses on a cell marked do not touch. The delay
# cells stay marked.
foreach name {u_clk_buffer u_count_buffer} {
  set instance [get_cells -quiet $name]
  if {[llength $instance] == 1} {
    unset_dont_touch $instance
  }
}
