# ORFS configuration of fe_seq on sky130_fd_sc_hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = fe_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(ROOT_DIR)/rtl/fe_seq.sv
export SDC_FILE = $(FLOW_DIR)/fe_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Timing repair
# run.sh gives CORNERS with both extremes' Liberty, because the stock flow repairs one corner otherwise.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
