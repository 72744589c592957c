# whelkmux_seq on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = whelkmux_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/whelkmux_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Leave room for the detailed router. With the scan modes at 40 %, it needed 27 iterations
# and 8 minutes to clear seven stubborn violations beside the pins, and at 30 % it needs four.
export CORE_UTILIZATION = 30

# slow and fast corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.1 ns, so that it stays positive after the routed extraction at min RC
export HOLD_SLACK_MARGIN = 0.1
