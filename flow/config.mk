# ORFS design configuration of ligaf_cal on sky130hd (flow/run.sh sets FLOW_DIR).
export DESIGN_NAME = ligaf_cal
export DESIGN_NICKNAME = ligaf_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ligaf_cal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SystemVerilog through the read_slang built in to Yosys
export SYNTH_HDL_FRONTEND = slang

# Repair and time both standard-cell corners; ss_100C_1v60 / ff_n40C_1v95
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Timing is loose at 32.768 kHz
export ABC_AREA = 1
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Worst slacks at each corner into the finish metrics
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
