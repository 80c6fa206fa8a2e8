# =====================================================================================================
# config.mk: stock OpenROAD flow settings of the sequencer
# =====================================================================================================
# Read by ORFS through tools/seq_flow.py, which sets SEQ_ROOT to the project's root.

# -----------------------------------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------------------------------
export DESIGN_NAME              = pwr_seq
export PLATFORM                 = ihp-sg13g2
export VERILOG_FILES            = $(SEQ_ROOT)/rtl/pwr_seq.sv
export SDC_FILE                 = $(SEQ_ROOT)/flow/constraint.sdc
export SEQ_SDC                  = $(SEQ_ROOT)/flow/constraint.sdc

# -----------------------------------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------------------------------
# The stock flow repairs one corner unless given both
export CORNERS                  = slow fast
export SLOW_LIB_FILES           = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES           = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN        = 0.05
export SETUP_SLACK_MARGIN       = 0.05

# -----------------------------------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------------------------------
# Five rows of 42 sites; a block grid of its own (the stock one is a chip's, with rings)
export DIE_AREA                 = 0 0 27.84 26.46
export CORE_AREA                = 3.84 3.78 24.00 22.68
export PDN_TCL                  = $(SEQ_ROOT)/flow/pdn.tcl
export PLACE_DENSITY            = 0.40
export MAKE_TRACKS              = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL            = $(SEQ_ROOT)/flow/fastroute.tcl

# Output buffers only (the repair sizes PD's for the header), as each cell leaks in power-down
export BUFFER_PORTS_ARGS        = -outputs

# No decap among the fillers: its leakage would count in the power-down current
export FILL_CELLS               = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# -----------------------------------------------------------------------------------------------------
# Raw clock
# -----------------------------------------------------------------------------------------------------
# CLK keeps its one load, the hand-placed clock gate. The tree behind it is built by the stock step
# (clusters of 8 at most, for the Liberty fanout limit) and taken out again after it.
export PRE_FLOORPLAN_TCL        = $(SEQ_ROOT)/flow/keep_clock.tcl
export CTS_ARGS                 = -sink_clustering_enable -sink_clustering_size 8 -distance_between_buffers 100 \
                                  -dont_use_dummy_load -repair_clock_nets
export SKIP_CTS_REPAIR_TIMING   = 1
export POST_CTS_TCL             = $(SEQ_ROOT)/flow/post_cts.tcl

# -----------------------------------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------------------------------
export NUM_CORES                = 1
export SYNTH_REPEATABLE_BUILD   = 1
