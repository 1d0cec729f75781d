# ============================================================================
# config.mk: lumas_ctrl on the stock ORFS flow, ihp-sg13g2
# ============================================================================
# (make keeps the blanks before a trailing comment: reasons sit above)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME   = lumas_ctrl
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/lumas_ctrl.sv)
export SDC_FILE      = $(FLOW_DIR)/lumas_ctrl.sdc
# SystemVerilog: logic, always_ff, always_comb
export SYNTH_HDL_FRONTEND = slang

# the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
export CORNERS = slow fast

# about 60 flops: a small core, loose placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# over-fix hold by 0.1 ns: the fast-alone session has no mixed latency
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# Liberty's fanout limit of 8 binds the clock tree too; root buffered
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid (0.48 x 0.42), lighter layer adjustment
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# one thread: signoff runs its benches on every core
export NUM_CORES = 1
