# Trim search on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = oriva_cal
export PLATFORM = sky130hd

# Read the SystemVerilog with slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/oriva_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/oriva_cal.sdc

# Time and repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Keep the die small
export DIE_AREA = 0 0 64 64
export CORE_AREA = 6 6 58 58
export PLACE_DENSITY = 0.65

export NUM_CORES ?= 2
