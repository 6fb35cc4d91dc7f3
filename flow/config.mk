FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = opal_cal
export DESIGN_NICKNAME = opal_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/opal_cal.sv
export SDC_FILE = $(FLOW_DIR)/opal_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The die leaves room for two met4 and two met5 straps of the platform's grid.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70

# CORNERS
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FINAL SLACK
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
