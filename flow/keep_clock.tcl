# =====================================================================================================
# keep_clock.tcl: raw CLK and its clock gate left untouched
# =====================================================================================================
# No buffer, resize or tree may land on raw CLK: the kit gate is its only load.
set_dont_touch [get_nets CLK]
set_dont_touch [get_cells clock_gate]
