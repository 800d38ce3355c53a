# ORFS design configuration: opal_dp4's function from the kit's standard cells
export DESIGN_NAME = opal_dp4_kit
export PLATFORM    = ihp-sg13g2

COMPARE_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES = $(COMPARE_DIR)/opal_dp4_kit.v
export SDC_FILE      = $(COMPARE_DIR)/opal_dp4.sdc

# floorplan: the core from the utilisation (60 and 70 % leave no room in detailed placement)
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.75

# ports drive the cells directly, as in our block, and signals route on Metal2 to Metal4 as ours
export DONT_BUFFER_PORTS  = 1
export MIN_ROUTING_LAYER  = Metal2
export MAX_ROUTING_LAYER  = Metal4

# power grid as ours (the platform's ring and TopMetal straps need a core wider than 40 um)
export PDN_TCL     = $(COMPARE_DIR)/pdn.tcl
export CORE_MARGIN = 2
