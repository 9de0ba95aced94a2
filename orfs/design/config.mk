# config.mk of the brthold demo design for OpenROAD-flow-scripts (sky130hd):
#     make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<brthold tree>/orfs/design/config.mk
# (`make orfs-flow` in the brthold tree runs it with WORK_HOME under
# build/orfs/run). Our cells sit beside kit logic; orfs/brthold.mk adds them.
BRTHOLD_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = brt_orfs_demo
export PLATFORM    = sky130hd
export VERILOG_FILES = $(BRTHOLD_DESIGN_DIR)/brt_orfs_demo.v
export SDC_FILE      = $(BRTHOLD_DESIGN_DIR)/brt_orfs_demo.sdc

include $(BRTHOLD_DESIGN_DIR)/../brthold.mk

# the SDC takes its values from spec/values.tcl; the flow's synthesis reads
# the clock period from the SDC text, so it is given here in ps
export ABC_CLOCK_PERIOD_IN_PS := $(shell echo 'source $(BRTHOLD_ROOT)/spec/values.tcl; puts [expr {round($$spec(block_clock_period)*1000)}]' | $(BRTHOLD_TCLSH))

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
export NUM_CORES       ?= $(shell nproc)
