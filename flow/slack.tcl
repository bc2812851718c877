# both corners' Liberty lists as the flow used them: the stock flow's 'make run' sets them, and RESULTS_DIR
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# the flow reports the worst slack over both corners at once; these are each corner's own
foreach corner {slow fast} {
  foreach check {max min} {
    puts "SLACK $corner $check [sta::worst_slack -$check -corner $corner]"
  }
}
