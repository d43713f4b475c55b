# Test-mode logic on sky130hd, for the stock flow in $(FLOW_HOME)
HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = testmode
export PLATFORM = sky130hd

export VERILOG_FILES = $(HERE)/../rtl/testmode.sv
export SDC_FILE = $(HERE)/testmode.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# slow and fast Liberty, so that repair sees both ends
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree runs in our own step, which reads the SDC again with propagated
# clocks. The flow drops SDC_FILE before that step, so the path goes under our own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HERE)/post_cts.tcl
export TESTMODE_SDC = $(SDC_FILE)
