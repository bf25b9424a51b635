define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(ROUTED_ODB)
read_sdc $::env(PROJECT_SDC)

# ORFS writes one SPEF, read here for both corners
read_spef $::env(ROUTED_SPEF)

check_setup -verbose
report_checks -path_delay min_max -group_path_count 4 -format end

foreach corner {slow fast} {
  puts "slack $corner setup [worst_slack -corner $corner -max]"
  puts "slack $corner hold [worst_slack -corner $corner -min]"
}
