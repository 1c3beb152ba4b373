# The port budgets count from the built tree, so the constraints are read again here and timing is
# repaired in place of the stock step, which would run before them.
set ::clock_tree_built 1
source $::env(LPF_CAL_SDC)

estimate_parasitics -placement
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after timing repair failed: $message"
}
check_placement -verbose
