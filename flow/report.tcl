# Routed SAR at one corner: extraction, then the worst slack of every check

foreach lib $::env(SAR_LIB_FILES) {
    read_liberty $lib
}
read_db $::env(SAR_ROUTED_DB)

set ::clock_tree_built 1
read_sdc $::env(SAR_SDC_FILE)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SAR_RCX_RULES)
write_spef $::env(SAR_SPEF)
read_spef $::env(SAR_SPEF)

# slack
# The restart must be timed, so recovery and removal checks are switched on explicitly.
set sta_recovery_removal_checks_enabled 1
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -fields {slew cap}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
