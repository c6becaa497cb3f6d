# LIBRARIES AND LAYOUT
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FINAL_ODB)

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(PAMSD_SDC)

# The flow extracts one nominal SPEF, so both corners take the same parasitics.
foreach corner {slow fast} {
  read_spef -corner $corner $::env(FINAL_SPEF)
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# WORST SLACK
foreach corner {slow fast} {
  puts [format "slack setup %s %.4f" $corner [worst_slack -max -corner $corner]]
  puts [format "slack hold %s %.4f" $corner [worst_slack -min -corner $corner]]
}
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
