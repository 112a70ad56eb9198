# stackcap_core through the stock OpenROAD flow for ihp-sg13g2

export DESIGN_NAME = stackcap_core
export DESIGN_NICKNAME = stackcap
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(STACKCAP_ROOT)/rtl/stackcap_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(STACKCAP_ROOT)/flow/constraint.sdc

# Settings that each stage makes when it loads the design (clock reconvergence pessimism removal off)
export PLATFORM_TCL = $(STACKCAP_ROOT)/flow/load.tcl

# The ripple clocks go in after the clock tree, and the repair after CTS with them (flow/post_cts.tcl). The flow
# unsets SDC_FILE by then.
export STACKCAP_SDC = $(STACKCAP_ROOT)/flow/constraint.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(STACKCAP_ROOT)/flow/post_cts.tcl

# slow and fast Liberty, timed together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

# The kit's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The smallest buffer drives the clock tree, since its free-running part switches on every clock at any load.
export CTS_BUF_LIST = sg13g2_buf_1

# Decap cells go in only before detailed routing, so the fill after it is plain.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
