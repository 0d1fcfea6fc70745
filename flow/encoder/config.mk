# slew_encoder on sky130hd, run from flow/encoder/run.py
ENCODER_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(ENCODER_DIR)/../..)
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = slew_encoder
export DESIGN_NICKNAME = slew_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/slew_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ENCODER_DIR)/constraint.sdc

# Timing corners
# Core VDD is 1.62 to 1.98 V over -40 to 85 C. The slow view (1.60 V, 100 C) lies
# just outside that, and the fast one (1.95 V, -40 C) is the kit's fastest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
# The leg table's paths to the outputs have half a cycle less the duty loss, so the
# resizer repairs setup to 0.3 ns to close them at the slow corner
export SETUP_SLACK_MARGIN = 0.3

# Floorplan
export CORE_UTILIZATION = 30

# Reports
export POST_FINAL_REPORT_TCL = $(ENCODER_DIR)/corner_slacks.tcl
