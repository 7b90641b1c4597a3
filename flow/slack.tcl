# One corner a session, so that the tree's latency and the port budgets come from that corner alone.
read_liberty $::env(CORNER_LIBRARY)
read_db $::env(FINAL_ODB)

# PARASITICS
# The flow's one set of extraction rules is scaled to the corner's RC.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(RC_SCALE) -cc_factor $::env(RC_SCALE) -gndc_factor $::env(RC_SCALE)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# CONSTRAINTS
# The SPEF is read again after the SDC's loads, which OpenSTA otherwise times wrongly.
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)
read_spef $::env(CORNER_SPEF)

# SLACK
puts "corner $::env(CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
