# sscg_ctrl through the stock flow of ihp-sg13g2 (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk)
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = sscg_ctrl
export DESIGN_NICKNAME = sscg_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(RTL_DIR)/,$(shell $(MAKE) --no-print-directory -s -C $(RTL_DIR) sources))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sscg_ctrl.sdc
export SSCG_SDC = $(SDC_FILE)
# ABC maps on the typical Liberty, whose delays run 1.58 times shorter than slow's
# here. It gets the 7.3 ns left at slow after uncertainty, setup and derate, scaled.
export ABC_CLOCK_PERIOD_IN_PS = 4600

# both corners repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair once the port budgets follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
