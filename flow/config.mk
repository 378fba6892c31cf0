# Control decode in the stock flow, run as make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=<this file>
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = wesbiq_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/wesbiq_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/wesbiq_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners, with the kit's own Liberty that the timing check reads
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# The platform's TopMetal1 straps need a core of at least 54 um
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20.16 18.9 80.16 79.38
export PLACE_DENSITY = 0.5

# The platform's tracks miss the cell grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds a clock tree too; the decode has none, but the limits stay
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
