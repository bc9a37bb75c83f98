# Icarus Verilog testbench of the block. block-tb runs the routed netlist from `make block`,
# block-tb-rtl the RTL, both against block/tb/expected.mem.
#
# -gspecify applies the specify delays of our cells, which come from the tt_027C_1v80 Liberty.
# The kit's sky130_fd_sc_hd models give every path 0:0:0 in their specify blocks, so the kit's
# glue, buffers and clock tree switch in zero time and wires carry no delay. Icarus ignores the
# $setuphold checks. UNIT_DELAY is left empty for the kit's flip-flop primitives.

BLOCK_TB_SEED := 2026
BLOCK_TB_EDGES := 256
BLOCK_TB_WORK := build/block_tb
BLOCK_TB_BENCH := block/tb/zedet_block_tb.v
BLOCK_TB_STIMULUS := block/tb/stimulus.mem
BLOCK_TB_EXPECTED := block/tb/expected.mem
BLOCK_TB_NETLIST := $(BLOCK_RESULTS)/6_final.v
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
BLOCK_TB_SOURCES = $(BLOCK_TB_BENCH) $(wildcard views/verilog/*.v)
BLOCK_TB_IVERILOG := iverilog -g2012 -gspecify -DUNIT_DELAY= -s zedet_block_tb
block_tb_vvp = vvp -n $(BLOCK_TB_WORK)/$(1).vvp +stimulus=$(BLOCK_TB_STIMULUS) \
	+expected=$(BLOCK_TB_EXPECTED) +edges=$(BLOCK_TB_EDGES)

.PHONY: block-tb block-tb-rtl block-tb-mem

# Remakes the committed stimulus and expected outputs
block-tb-mem:
	tclsh block/tb/expected.tcl stimulus $(BLOCK_TB_SEED) $(BLOCK_TB_EDGES) block/tb/stimulus.mem
	tclsh block/tb/expected.tcl expected block/tb/stimulus.mem block/tb/expected.mem

# The netlist is not remade here, so a missing one fails the target.
block-tb:
	@start=$$SECONDS; status=0; mkdir -p $(BLOCK_TB_WORK); \
	test -f $(BLOCK_TB_NETLIST) || { echo "block-tb: no routed netlist $(BLOCK_TB_NETLIST)"; status=1; }; \
	[ $$status -ne 0 ] || $(BLOCK_TB_IVERILOG) -o $(BLOCK_TB_WORK)/routed.vvp $(BLOCK_TB_SOURCES) $(BLOCK_TB_NETLIST) \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v 2> $(BLOCK_TB_WORK)/routed_iverilog.log || { cat $(BLOCK_TB_WORK)/routed_iverilog.log; status=1; }; \
	[ $$status -ne 0 ] || $(call block_tb_vvp,routed) || status=1; \
	echo "time block-tb: $$((SECONDS - start)) s"; exit $$status

block-tb-rtl:
	@start=$$SECONDS; status=0; mkdir -p $(BLOCK_TB_WORK); \
	$(BLOCK_TB_IVERILOG) -o $(BLOCK_TB_WORK)/rtl.vvp $(BLOCK_TB_SOURCES) block/rtl/zedet_block.v \
		2> $(BLOCK_TB_WORK)/rtl_iverilog.log || { cat $(BLOCK_TB_WORK)/rtl_iverilog.log; status=1; }; \
	[ $$status -ne 0 ] || $(call block_tb_vvp,rtl) || status=1; \
	echo "time block-tb-rtl: $$((SECONDS - start)) s"; exit $$status

# The routed netlist again with delays annotated from an SDF that OpenSTA writes from the flow's
# results, so the kit's cells and the wires have delays too. OpenSTA writes both DETFF clock arcs
# as one unqualified IOPATH CLK Q, and Icarus then applies the later one to both edges (in our
# trials, the rising-edge arc), so block-tb with our own falling-edge delays stays the main run.
BLOCK_TB_KIT_LIB := $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BLOCK_TB_SDF = $(BLOCK_TB_WORK)/zedet_block.sdf

.PHONY: block-tb-sdf

block-tb-sdf:
	@start=$$SECONDS; status=0; mkdir -p $(BLOCK_TB_WORK); \
	ZEDET_KIT_LIB=$(BLOCK_TB_KIT_LIB) ZEDET_LIB=views/lib/zedet_sc_hd__tt_027C_1v80.lib \
		ZEDET_RESULTS=$(BLOCK_RESULTS) ZEDET_SDF=$(BLOCK_TB_SDF) \
		sta -no_init -no_splash -exit block/tb/sdf.tcl > $(BLOCK_TB_WORK)/sta.log 2>&1 \
		|| { cat $(BLOCK_TB_WORK)/sta.log; status=1; }; \
	[ $$status -ne 0 ] || $(BLOCK_TB_IVERILOG) -ginterconnect -o $(BLOCK_TB_WORK)/sdf.vvp $(BLOCK_TB_SOURCES) \
		$(BLOCK_TB_NETLIST) $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v \
		2> $(BLOCK_TB_WORK)/sdf_iverilog.log || { cat $(BLOCK_TB_WORK)/sdf_iverilog.log; status=1; }; \
	[ $$status -ne 0 ] || { $(call block_tb_vvp,sdf) +sdf=$(BLOCK_TB_SDF) > $(BLOCK_TB_WORK)/sdf_vvp.log 2>&1 || status=1; \
		grep -v 'TIMINGCHECK not supported' $(BLOCK_TB_WORK)/sdf_vvp.log; \
		! grep -qE 'SDF ERROR|Error' $(BLOCK_TB_WORK)/sdf_vvp.log || { echo "block-tb-sdf: SDF annotation failed"; status=1; }; }; \
	echo "time block-tb-sdf: $$((SECONDS - start)) s"; exit $$status
