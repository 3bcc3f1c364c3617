# Routed logic timing at one corner

read_db $::env(TIMING_RESULTS)/6_final.odb
read_liberty $::env(TIMING_LIBERTY)
read_spef $::env(TIMING_RESULTS)/6_final.spef

# Constraints against the built tree
# The parasitics are read again after the constraints, because a load set after them is timed
# wrongly until they are.
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_RESULTS)/6_final.spef

# Report
puts "corner [regsub {^.*__} [file rootname [file tail $::env(TIMING_LIBERTY)]] {}]"
puts "begin check_setup"
check_setup -verbose
puts "end check_setup"
puts "begin paths"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "end paths"
puts "begin worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "end worst"
