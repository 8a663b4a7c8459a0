# Encoder flow settings

ENCODER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ENCODER_ROOT := $(abspath $(ENCODER_FLOW_DIR)/../..)

export DESIGN_NAME = encoder
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(ENCODER_ROOT)/rtl/encoder.sv
export SDC_FILE      = $(ENCODER_FLOW_DIR)/constraint.sdc

# Keep the flow's own folders out of the installed flow
export WORK_HOME ?= $(ENCODER_ROOT)/build/flow/orfs

# Read the RTL with slang, as the converter benches' gate netlist is
export SYNTH_HDL_FRONTEND = slang

# Repair and report at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS   = $(ENCODER_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(ENCODER_FLOW_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
