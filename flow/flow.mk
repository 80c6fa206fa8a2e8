# =====================================================================================================
# flow.mk: the sequencer's stock flow and its routed netlist
# =====================================================================================================
# Included by the Makefile.
SEQ_FLOW  := build/flow
SEQ_FINAL := $(SEQ_FLOW)/results/ihp-sg13g2/pwr_seq/base

.PHONY: seq-flow seq-netlist

# A fresh run of the stock flow in build/flow, with its figures; the flow's own make would keep steps
# whose settings changed
seq-flow:
	rm -rf $(SEQ_FLOW)
	$(PYTHON) tools/seq_flow.py --work $(SEQ_FLOW)

# The routed netlist as kit cells and wire loads, beside the committed cells/pwr_seq.sp
seq-netlist: seq-flow
	$(PYTHON) tools/gen_seq_netlist.py --verilog $(SEQ_FINAL)/6_final.v --spef $(SEQ_FINAL)/6_final.spef \
	  --out build/seq/pwr_seq.sp
