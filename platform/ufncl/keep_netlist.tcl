# Steps that would add, remove or resize cells
# The library has no buffer, and the hand netlist must reach the layout unchanged, so each step only says it was skipped.
foreach step {remove_buffers buffer_ports repair_design repair_timing repair_tie_fanout repair_clock_inverters
              clock_tree_synthesis repair_clock_nets repair_antennas} {
  proc $step {args} "puts \"ufncl: $step skipped, the netlist is kept\""
}
