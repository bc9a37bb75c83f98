# OpenROAD-flow-scripts configuration of the Zedet block on sky130hd
export DESIGN_NAME = zedet_block
export DESIGN_NICKNAME = zedet_block
export PLATFORM = sky130hd

export VERILOG_FILES = $(ZEDET_ROOT)/block/rtl/zedet_block.v
export SDC_FILE = $(ZEDET_ROOT)/block/flow/block.sdc

# Our cells as just built. Timing reads the kit's tt_025C_1v80 Liberty, which the platform
# loads, beside ours at tt_027C_1v80: the two corners are two degrees apart.
export ADDITIONAL_LEFS = $(foreach cell,$(ZEDET_CELLS),$(ZEDET_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(ZEDET_ROOT)/build/lib/zedet_sc_hd__tt_027C_1v80.lib
export ADDITIONAL_GDS = $(foreach cell,$(ZEDET_CELLS),$(ZEDET_ROOT)/build/gds/$(cell).gds)

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export OR_SEED = 7
