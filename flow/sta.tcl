# Timing of the routed layout at one Liberty corner, with that corner's extraction rules
set corner $::env(FLOW_CORNER)
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_RESULTS)/6_final_$corner.spef
read_spef $::env(FLOW_RESULTS)/6_final_$corner.spef

set ::clock_tree_built 1
source $::env(FLOW_SDC)

puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
