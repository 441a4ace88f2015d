FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = ilpll_ctrl
export DESIGN_NICKNAME = ilpll_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/ilpll_ctrl.sdc
export ILPLL_SDC = $(SDC_FILE)

# the stock front end reads SystemVerilog through yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang

# The samplers' decisions reach the loop filter's register in half a clk_logic period, so
# ABC maps for speed. Its target is div8's period, the shortest.
export ABC_CLOCK_PERIOD_IN_PS = 5263

export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.5

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# the liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
