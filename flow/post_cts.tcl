# the tree builder names its buffers after ro[N] with bare brackets, which
# read_spef can't match, so the ring trees would lose their parasitics
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if {[string match clkbuf_* $name] && [string first {[} $name] >= 0} {
    $inst rename [string map {[ _ ] _} $name]
  }
}

# the port delays follow the built tree, so the constraints are read again
# before timing repair (SDC_FILE is no longer set at this step)
set ::clock_tree_built 1
source $::env(PROJECT_SDC)

repair_timing_helper
detailed_placement
