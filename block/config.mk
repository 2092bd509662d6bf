# ORFS configuration of the routed block. IBREL_ROOT is the repository, set by its Makefile.

export DESIGN_NAME = ibrel_block
export DESIGN_NICKNAME = ibrel_block
export PLATFORM = sky130hd

export VERILOG_FILES = $(IBREL_ROOT)/block/rtl/ibrel_block.v
export SDC_FILE = $(IBREL_ROOT)/block/constraint.sdc

# the Ibrel cells as now drawn, with the timing-free view
IBREL_CELLS ?= ibrel_edfrtp_1
export ADDITIONAL_LEFS = $(foreach cell,$(IBREL_CELLS),$(IBREL_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(IBREL_CELLS),$(IBREL_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(IBREL_ROOT)/build/block/ibrel_stub.lib

export CORE_UTILIZATION = 60
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.70
export OR_SEED = 1
