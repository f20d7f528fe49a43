# ORFS design configuration of the conversion control on sky130hd

export DESIGN_NAME = conversion_control
export DESIGN_NICKNAME = conversion_control
export PLATFORM = sky130hd

FLOW_SOURCES := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_SOURCES)../rtl/conversion_control.sv
export SDC_FILE = $(FLOW_SOURCES)conversion_control.sdc
export SYNTH_HDL_FRONTEND = slang

# Without -noabc the adders of the ones-counts become ripple chains.
export SYNTH_ARGS = -noabc

# corners
# The hd Liberty set stops at 100 C, and at 1.60 V the cold view is the slower one (dfrtp_1 clock to Q 0.59 ns
# against 0.57 ns at 100 C), so slow is ss, -40 C, 1.60 V and fast is ff, -40 C, 1.95 V. Both lie outside the
# supply range of 1.71 to 1.89 V.
HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

export OR_SEED = 1

# hooks
export CONTROL_SDC = $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(FLOW_SOURCES)restore_clock.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)corner_slack.tcl
