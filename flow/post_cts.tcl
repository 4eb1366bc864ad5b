# Port budgets against the built tree, then the repair that the CTS step skipped

set ::clock_tree_built 1
read_sdc $::env(HACSA_SDC)

# The loads that the SDC sets again are timed wrongly until the parasitics are estimated again.
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the repair failed: $message"
}
check_placement -verbose
