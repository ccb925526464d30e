# one corner a session, from the routed design and its extracted parasitics
read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
set ::clock_tree_built 1
source $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)

report_checks -path_delay $::env(SEQ_CHECK) -format full_clock_expanded -group_path_count 3
report_worst_slack -$::env(SEQ_CHECK) -digits 4
check_antennas
