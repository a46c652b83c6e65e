# Gated clock nets that need a tree
# CKG itself gets none. A net driven by a kit clock gate gets one only where its sinks
# exceed the Liberty's fanout limit, so the tree builder is given exactly those nets.
set fanout_limit 8
set tree_nets {}
foreach net [[ord::get_db_block] getNets] {
  set driver ""
  set sinks 0
  foreach iterm [$net getITerms] {
    if { [$iterm isOutputSignal] } {
      set driver $iterm
    } elseif { [$iterm isInputSignal] } {
      incr sinks
    }
  }
  if { $driver == "" || ![string match "sg13g2_*lgcp_*" [[[$driver getInst] getMaster] getName]] } {
    continue
  }
  puts "clock gate [[$driver getInst] getName] drives [$net getName], $sinks sinks"
  if { $sinks > $fanout_limit } {
    lappend tree_nets [$net getName]
  }
}
puts "clock tree on: $tree_nets"

# An empty -clk_nets builds a tree on every clock, so the stock call is replaced by
# a stub when no net needs one.
if { $tree_nets == {} } {
  rename clock_tree_synthesis {}
  proc clock_tree_synthesis { args } {
    puts "no gated clock net needs a tree"
    set_propagated_clock [all_clocks]
  }
}

# Without -no_insertion_delay the builder pads each branch to the depth of the nested
# gates, and without -dont_use_dummy_load it hangs open buffers on light leaves.
set ::env(CTS_ARGS) [list \
  -sink_clustering_enable \
  -sink_clustering_size $::env(CTS_CLUSTER_SIZE) \
  -distance_between_buffers $::env(CTS_BUF_DISTANCE) \
  -no_insertion_delay \
  -dont_use_dummy_load \
  -clk_nets $tree_nets]

# The stock step clones clock inverters next to their registers so that a tree need not
# buffer inverted clocks. Every clone on a free-running or gated clock toggles with it, and
# only a gated net past the fanout limit may carry a tree, so the inverters stay as synthesis left them.
rename repair_clock_inverters {}
proc repair_clock_inverters { args } {
  puts "clock inverters left as synthesized"
}
