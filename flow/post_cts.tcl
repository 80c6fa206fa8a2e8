# =====================================================================================================
# post_cts.tcl: the tree taken out, then timing repair
# =====================================================================================================

# -----------------------------------------------------------------------------------------------------
# Tree
# -----------------------------------------------------------------------------------------------------
# Three flops behind the clock gate need no tree, and each of its buffers would leak in power-down:
# each clkbuf_ buffer's loads move to its input net.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    if {![string match clkbuf_* [$inst getName]]} continue
    set input  [[$inst findITerm A] getNet]
    set output [[$inst findITerm X] getNet]
    foreach iterm [$output getITerms] {
        if {[$iterm getInst] == $inst} continue
        $iterm disconnect
        $iterm connect $input
    }
    odb::dbInst_destroy $inst
    odb::dbNet_destroy  $output
}

# -----------------------------------------------------------------------------------------------------
# Repair
# -----------------------------------------------------------------------------------------------------
# The stock repair after the tree is skipped: port budgets follow the tree only with the constraints
# read again here (the flow has unset SDC_FILE by now).
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
