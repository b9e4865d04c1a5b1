# ---------------------------------------------------------------------------
# config.mk   Stock OpenROAD flow settings for hacor_test
# ---------------------------------------------------------------------------

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
PDK_ROOT     ?= /opt/pdk
KIT_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = hacor_test
export DESIGN_NICKNAME    = hacor_test
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/hacor_test.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The slow view is the kit's 1.60 V, 100 C one, because VDDL goes down to
# 1.62 V and the register runs up to 85 C.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl

# Floorplan
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.06 5.44 54.74 54.40
export PLACE_DENSITY = 0.40

# Run
export NUM_CORES = 2
