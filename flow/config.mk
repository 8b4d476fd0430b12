# ------------------------------------------------------------------
# config.mk   stock ORFS settings for the sequencer
# ------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# corners: slow and cold at the lowest supply, fast and hot at the highest
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export DIE_AREA         = 0 0 80 80
export CORE_AREA        = 10 10 70 70
export PLACE_DENSITY    = 0.30

# repair
export HOLD_SLACK_MARGIN  = 0.4
export SETUP_SLACK_MARGIN = 0.2
