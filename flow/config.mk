LOGIC_ROOT    := $(abspath $(dir $(abspath $(DESIGN_CONFIG)))..)
LOGIC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(LOGIC_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LOGIC_ROOT)/flow/sar_ctrl.sdc

# The flow unsets SDC_FILE before its hooks run, so they read the SDC under this name.
export LOGIC_SDC = $(SDC_FILE)

# 8 MHz leaves ample slack, so ABC maps for area
export ABC_AREA = 1

# CORNERS
# ff_n40C_1v95 is the faster of the kit's two ff views, with the shortest data paths, so it
# bounds hold. ss_n40C_1v60 bounds setup.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LOGIC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LOGIC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40

# TIMING REPAIR AFTER THE TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_ROOT)/flow/logic_post_cts.tcl

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL = $(LOGIC_ROOT)/flow/logic_padding.tcl
export PRE_CTS_TCL          = $(LOGIC_ROOT)/flow/logic_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LOGIC_ROOT)/flow/logic_padding.tcl
