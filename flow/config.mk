export DESIGN_NAME = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(PROJECT_DIR)/rtl/selftest.sv
export SDC_FILE = $(PROJECT_DIR)/flow/selftest.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS

# The cold slow library is used because it is slower than ss_100C_1v60 on this design at 1.60 V.
# The kit has no fast library above 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
