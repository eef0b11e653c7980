# ORFS design configuration of the calibration and encoder logic

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = comtaf_logic
export DESIGN_NICKNAME = comtaf_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/comtaf_logic.sv
export SDC_FILE = $(FLOW_DIR)/comtaf_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's full adders turn the ones count into a chain of eight slow cells,
# which misses setup at the slow corner, so ABC maps the adders instead.
export ADDER_MAP_FILE :=

# Repair both corners, the same Liberty that the timing bench reads
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export CORE_MARGIN = 4

# conb_1 next to some cells breaks npc.2, so it gets one site of padding at every legalisation
PADDING_TCL := $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_PLACE_TCL = $(PADDING_TCL)
export PRE_DETAIL_PLACE_TCL = $(PADDING_TCL)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PADDING_TCL)
export PRE_CTS_TCL = $(PADDING_TCL)
export PRE_GLOBAL_ROUTE_TCL = $(PADDING_TCL)
