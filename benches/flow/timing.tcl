# final design with its extracted parasitics, setup at the slow corner and hold at the fast one
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILE)
read_liberty -corner fast $::env(FAST_LIB_FILE)
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

report_checks -path_delay max -corner slow -fields {slew cap fanout} -digits 3
report_checks -path_delay min -corner fast -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# unclocked or unconstrained endpoints would leave paths out of the slack
if {![check_setup -verbose]} {
  puts stderr "check_setup is not clean"
  exit 1
}

puts [format "setup_slack_ns = %.4f" [worst_slack -max -corner slow]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min -corner fast]]
exit 0
