# =====================================================================================================
# constraint.sdc: sequencer timing against the framer and the macro
# =====================================================================================================

# -----------------------------------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------------------------------
set period 10.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty 0.05 [get_clocks CLK]
set_clock_transition  0.10 [get_clocks CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------------------------------
# Inputs from the framer's flops
# -----------------------------------------------------------------------------------------------------
# Launched just after CLK rise: the kit flop's clock to Q, fast to slow. RST_N too: the framer releases
# the reset from a flop, which times its recovery and removal at the sequencer's flops.
set framer_inputs [get_ports {SLEEP CE RST_N}]
set_input_delay -clock CLK -max 0.50 $framer_inputs
set_input_delay -clock CLK -min 0.10 $framer_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $framer_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports CLK]

# -----------------------------------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------------------------------
# WLOFF to the word-line clamps and clock gate: settled 1 ns before CLK rise
set_output_delay -clock CLK -max 1.00 [get_ports WLOFF]
set_output_delay -clock CLK -min 0.00 [get_ports WLOFF]
set_load 0.030 [get_ports WLOFF]

# PD to the header and isolation: down 3 ns before the CLK fall that drops WLOFF (VDDP recovery),
# with a sharp edge into the header's gate
set_output_delay -clock CLK -clock_fall -max 3.00 [get_ports PD]
set_output_delay -clock CLK -clock_fall -min 0.00 [get_ports PD]
set_load 0.200 [get_ports PD]
set_max_transition 0.50 [get_ports PD]

# READY to a framer flop
set_output_delay -clock CLK -max 0.30 [get_ports READY]
set_output_delay -clock CLK -min 0.00 [get_ports READY]
set_load 0.010 [get_ports READY]
