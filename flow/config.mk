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

# PORTS
# The macro's top level puts a buf_2 on every port of the logic, so the flow adds no buffers of
# its own. Pins stay on the top and bottom edges, because met3 pins on the side edges met the
# via stacks of the power straps and detailed routing took over 20 minutes to clear them.
export DONT_BUFFER_PORTS = 1
export PLACE_PINS_ARGS   = -exclude left:* -exclude right:*

# CLOCK TREE
# 20 flops, the enable latch and two clock gates at 8 MHz need no more than clkbuf_2 cells. Without
# -no_insertion_delay the tree was split at the gates and balanced by a chain of eight delay buffers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
                  -buf_list sky130_fd_sc_hd__clkbuf_2
