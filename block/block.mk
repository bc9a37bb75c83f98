# The block: OpenROAD-flow-scripts places and routes block/rtl/zedet_block.v with every library
# cell into build/block. The flow's own make lvs is not used; signoff's routed check runs LVS.

FLOW_HOME ?= /opt/orfs/flow
BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/zedet_block/base
BLOCK_REPORTS := $(BLOCK_WORK)/reports/sky130hd/zedet_block/base
BLOCK_LOGS := $(BLOCK_WORK)/logs/sky130hd/zedet_block/base
BLOCK_FINAL := $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v

.PHONY: block block-doc

block: $(BLOCK_FINAL)

# Every run starts from an empty folder, so nothing of an older netlist or cell is reused.
$(BLOCK_FINAL) &: block/rtl/zedet_block.v block/flow/config.mk block/flow/block.sdc $(LEF) $(GDS) \
		build/lib/zedet_sc_hd__tt_027C_1v80.lib
	rm -rf $(BLOCK_WORK)
	@mkdir -p $(BLOCK_WORK)
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK_WORK) ZEDET_ROOT=$(CURDIR) ZEDET_CELLS="$(CELLS)" \
		> $(BLOCK_WORK)/flow.log 2>&1 || { tail -n 40 $(BLOCK_WORK)/flow.log; exit 1; }
	@grep -E '^(Total|[0-9]_[0-9a-z_]+) ' $(BLOCK_WORK)/flow.log | tail -n 25
	tclsh block/report.tcl lef-warnings $(BLOCK_WORK)/flow.log

# Figures of doc/block.rst from the finished flow
block-doc: $(BLOCK_FINAL)
	tclsh block/report.tcl $(BLOCK_LOGS)/6_report.json $(BLOCK_RESULTS)/6_final.v doc/block_figures.rst \
		"$(CHAR_DOC_COMMIT)" $(CELLS)
