# Worst slacks of the routed sequencer
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

report_units

puts "== setup slow"
report_checks -path_delay max -corner slow -digits 4

puts "== hold fast"
report_checks -path_delay min -corner fast -digits 4
