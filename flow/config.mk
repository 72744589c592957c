# whelkmux_seq on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = whelkmux_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/whelkmux_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

export CORE_UTILIZATION = 40

# slow and fast corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.1 ns, so that it stays positive after the routed extraction at min RC
export HOLD_SLACK_MARGIN = 0.1
