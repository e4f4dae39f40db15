# One corner: the routed block, its Liberty and its RC rules
read_db $::env(MARCH_ODB)
foreach liberty $::env(MARCH_LIBERTY) {
    read_liberty $liberty
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(MARCH_RC_RULES)
write_spef $::env(MARCH_SPEF)
read_spef $::env(MARCH_SPEF)

set ::clock_tree_built 1
read_sdc $::env(MARCH_SDC)
# OpenSTA times a load set after the parasitics wrongly, so they are read again after the SDC.
read_spef $::env(MARCH_SPEF)
set_propagated_clock [all_clocks]

# REPORTS
check_setup -verbose > $::env(MARCH_CHECKS)
set macro_inputs [get_ports {csb web addr[*] din[*]}]
set fields {slew cap input_pins}
report_checks -path_delay max -group_path_count 3 -fields $fields -digits 3 > $::env(MARCH_PATHS)
report_checks -path_delay min -group_path_count 3 -fields $fields -digits 3 >> $::env(MARCH_PATHS)
report_checks -path_delay min_max -to $macro_inputs -fields $fields -digits 3 >> $::env(MARCH_PATHS)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
