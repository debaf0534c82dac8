# Crusa logic power at one corner

# Load the routed design with the corner's Liberty
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

# Read the activity of the gate-level window
read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)

# Write the annotation and the power for the figures
sta::redirect_file_begin $::env(FLOW_REPORT)
report_activity_annotation -report_unannotated
report_power -digits 4
sta::redirect_file_end
