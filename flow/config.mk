# ovf_ctrl on sky130hd
# The run script copies this file, the RTL and the SDC into one run folder, so every file is
# found beside the copy of this file.
export RUN_HOME := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = ovf_ctrl
export DESIGN_NICKNAME = ovf_ctrl
export PLATFORM = sky130hd

# sources
export VERILOG_FILES = $(RUN_HOME)/ovf_ctrl.sv
export SDC_FILE = $(RUN_HOME)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# corners: the flow repairs both at once
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# clock trees
# Q2 also feeds the count's data gates. Left to itself, the tree builder follows the clock
# through them and builds trees on data nets, so it gets the two clock ports alone.
export CTS_ARGS = -clk_nets "CLK Q2" -sink_clustering_enable -repair_clock_nets
