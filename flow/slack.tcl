# the routed block at each corner, with the extracted parasitics and the 5 % derate of its constraints
define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(SDC)

# one extraction serves both corners, since the flow extracts once
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

foreach corner {slow fast} {
  puts "slack $corner setup [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "slack $corner hold [format %.4f [sta::worst_slack -min -corner $corner]]"
}
