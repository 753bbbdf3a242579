export DESIGN_NAME = visnel_seq
export PLATFORM    = sky130hd

# The flow is run with make -C, so the project is found from this file's own
# path, which must be absolute.
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/visnel_seq.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/visnel_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# No view sits at 1.7 V or -20 C, so the slow and fast corners bracket the
# specification's range of supply and temperature from outside.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# RUN
export NUM_CORES             = 2
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
