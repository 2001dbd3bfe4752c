# ----------------------------------------------------------------------------
# config.mk : ORFS design settings of the sequencer
# ----------------------------------------------------------------------------

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PDK_ROOT    ?= /opt/pdk
LIB_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME     = aticyc_seq
export DESIGN_NICKNAME = aticyc_seq
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(PROJECT_DIR)/rtl/aticyc_seq.sv
export SDC_FILE        = $(FLOW_DIR)/aticyc_seq.sdc

# corners
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# synthesis
export ABC_AREA        = 1

# floorplan
export DIE_AREA        = 0 0 80 80
export CORE_AREA       = 5.52 5.44 74.52 73.44
export PLACE_DENSITY   = 0.50

# timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/corner_slack.tcl

# run
export NUM_CORES       = 2
export OR_SEED         = 1
