# dac_logic through OpenROAD-flow-scripts on ihp-sg13g2 (make -C $FLOW_HOME DESIGN_CONFIG=...)

LOGIC_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LOGIC_ROOT := $(patsubst %/,%,$(dir $(LOGIC_FLOW)))
PDK_ROOT   ?= /opt/pdk
LOGIC_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = dac_logic
export PLATFORM    = ihp-sg13g2

# every work folder under the project's build
export WORK_HOME    = $(LOGIC_ROOT)/build/flow
export FLOW_VARIANT = base

# design
export VERILOG_FILES      = $(LOGIC_ROOT)/rtl/dac_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LOGIC_FLOW)/dac_logic.sdc

# The flow repairs at both corners, with the kit's Liberty that the flow script times against
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LOGIC_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LOGIC_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(LOGIC_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(LOGIC_FLOW)/make_tracks.tcl

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# routing
export FASTROUTE_TCL = $(LOGIC_FLOW)/fastroute.tcl

# fill, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
