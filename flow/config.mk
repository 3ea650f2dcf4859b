# litaf_cal through the stock flow on sky130hd, timed at the slow and fast corners
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LITAF_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = litaf_cal
export DESIGN_NICKNAME = litaf_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/litaf_cal.sv
export SDC_FILE = $(FLOW_DIR)/litaf_cal.sdc

export NUM_CORES = 2

# slow and fast corners for repair and the final report
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LITAF_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LITAF_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# about 40 percent of the core is cells
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
export PLACE_DENSITY = 0.55
