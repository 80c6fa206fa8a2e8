# =====================================================================================================
# final_sta.tcl: worst slacks of the routed sequencer at one corner
# =====================================================================================================
# OpenSTA inside OpenROAD, on the final database and its extracted parasitics; one corner's Liberty
# loaded alone. The figures are read by tools/seq_flow.py.

# -----------------------------------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------------------------------
read_liberty $::env(SEQ_LIBERTY)
read_db      $::env(SEQ_ODB)
read_spef    $::env(SEQ_SPEF)

set ::clock_tree_built 1
source $::env(SEQ_SDC)

# -----------------------------------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------------------------------
# Recovery and removal of the reset, and the clock gate's own check on its held input
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled      1

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins}
report_check_types -violators

# -----------------------------------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------------------------------
puts "SEQ_FIGURE setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "SEQ_FIGURE hold_slack_ns [format %.4f [sta::worst_slack -min]]"
