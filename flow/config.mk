# Trim controller on the stock flow, sky130hd
export PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = sky130hd
export WORK_HOME = $(PROJECT_DIR)/build/sar_flow

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_sar.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The hd Liberty has no view below 1.28 V. Slow takes that supply at -40 C,
# the slowest view there is, and fast the fastest, the harder one for hold.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# die
export DIE_AREA = 0 0 100 100
export CORE_AREA = 2 2 98 98
export PLACE_DENSITY = 0.7

export NUM_CORES = 2
