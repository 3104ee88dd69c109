export DESIGN_NAME = aurtx_ctrl
export PLATFORM    = sky130hd

FLOW_SOURCES := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES = $(sort $(wildcard $(FLOW_SOURCES)/../rtl/*.sv))
export SDC_FILE      = $(FLOW_SOURCES)/aurtx_ctrl.sdc

# Yosys's own reader rejects the Gray decoder's function in fb_counter.sv, so
# the RTL is read by slang, as make rtl reads it.
export SYNTH_HDL_FRONTEND = slang

# timing corners
# The slow corner is ss at 1.60 V and -40 C, the slowest hd Liberty at the
# highest characterised supply below the chip's lowest of 1.71 V. At that
# supply the cells are slower cold than at 100 C. The fast corner is ff at
# 1.95 V and -40 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# repair
# Timing is repaired after the clock tree by post_cts.tcl, which reads the
# constraints again so that the port delays follow the tree.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)/post_cts.tcl
export AURTX_SDC = $(SDC_FILE)

export OR_SEED = 7
