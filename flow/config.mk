# SAR trim controller through the stock flow on sky130hd

SAR_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SAR_ROOT := $(abspath $(SAR_FLOW_DIR)/..)
SAR_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(SAR_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE = $(SAR_FLOW_DIR)/sar_ctrl.sdc

# The flow clears SDC_FILE after synthesis, so the clock tree step finds the SDC here.
export SAR_SDC_FILE = $(SAR_FLOW_DIR)/sar_ctrl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4

# timing repair after the tree, with both corners and the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAR_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
