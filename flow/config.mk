# krivt_byte on ihp-sg13g2, for the stock ORFS flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = krivt_byte
export DESIGN_NICKNAME = krivt_byte
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/krivt_word_fifo.sv $(RTL_DIR)/krivt_prbs_check.sv $(RTL_DIR)/krivt_byte.sv
export SDC_FILE = $(FLOW_DIR)/krivt_byte.sdc
export KRIVT_SDC = $(SDC_FILE)

# kit Liberty at both corners, the slow one for mapping
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
export GPL_ROUTABILITY_DRIVEN = 0
export TNS_END_PERCENT = 100

# tracks on the cell grid, and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty limits fanout to 8, clock tree included. At 100 um between buffers the roots of six word
# clocks drove 16 branches each, so the buffers sit closer.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# timing repair after the tree runs in post_cts.tcl, with port budgets from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# fillers only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Stage reports take a minute or more each on this design, so only the final stage writes one.
export SKIP_REPORT_METRICS = 1
export PRE_FINAL_REPORT_TCL = $(FLOW_DIR)/final_metrics.tcl

# worst slack per corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# The router reuses the access points that global routing found, which saves ten minutes.
export DETAILED_ROUTE_ARGS = -no_pin_access -drc_report_iter_step 5 -verbose 1
