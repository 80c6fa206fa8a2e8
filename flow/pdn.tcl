# =====================================================================================================
# pdn.tcl: power grid of the sequencer block
# =====================================================================================================
# Metal1 rails under the rows and Metal4 straps as the block's supply pins, for the macro above.

# -----------------------------------------------------------------------------------------------------
# Connections
# -----------------------------------------------------------------------------------------------------
# The clock gate is kept untouched, which global_connect honours: free it for its supply pins alone.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
unset_dont_touch [get_cells clock_gate]
global_connect
set_dont_touch [get_cells clock_gate]

# -----------------------------------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------------------------------
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe  -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe  -grid {grid} -layer {Metal4} -width {1.00} -pitch {9.60} -offset {2.40}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
