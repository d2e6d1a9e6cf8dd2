# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings for the search logic
# ----------------------------------------------------------------------------

FLOW_DESIGN_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR     := $(abspath $(FLOW_DESIGN_DIR)/..)
SKY130HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = search
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/search.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
# The core spans three met5 straps of the power grid (27.2 um pitch).
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 10 10 90 90
export PLACE_DENSITY      = 0.5
