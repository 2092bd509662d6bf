# ORFS configuration of the routed block.

# The repository is the folder above this file unless the caller says, and
# the cells are its one cell list.
ifndef IBREL_ROOT
IBREL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif
ifndef IBREL_CELLS
IBREL_CELLS := $(shell tclsh $(IBREL_ROOT)/library.tcl cells)
endif
$(if $(IBREL_CELLS),,$(error $(IBREL_ROOT)/library.tcl read no cell list))

export DESIGN_NAME = ibrel_block
export DESIGN_NICKNAME = ibrel_block
export PLATFORM = sky130hd

export VERILOG_FILES = $(IBREL_ROOT)/block/rtl/ibrel_block.v
export SDC_FILE = $(IBREL_ROOT)/block/constraint.sdc

# the Ibrel cells as now drawn and characterised, at the platform's corner
export ADDITIONAL_LEFS = $(foreach cell,$(IBREL_CELLS),$(IBREL_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(IBREL_CELLS),$(IBREL_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(IBREL_ROOT)/build/lib/ibrel__tt_025C_1v80.lib

export CORE_UTILIZATION = 60
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.70
export OR_SEED = 1
