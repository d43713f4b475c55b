# worst slack of the routed block at one corner
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
set ::clock_tree_built 1
source $::env(TESTMODE_SDC)
read_spef $::env(FINAL_SPEF)

check_setup -verbose
report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
