# ----------------------------------------------------------------------------
# config.mk: ORFS design settings for sscg_ctrl
# ----------------------------------------------------------------------------
# design
export DESIGN_NAME     = sscg_ctrl
export DESIGN_NICKNAME = sscg_ctrl
export PLATFORM        = ihp-sg13g2

export FLOW_DIR     := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export PROJECT_DIR  := $(abspath $(FLOW_DIR)/..)
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sscg_ctrl.sv \
                       $(PROJECT_DIR)/rtl/sscg_mod.sv \
                       $(PROJECT_DIR)/rtl/sscg_cal_code.sv \
                       $(PROJECT_DIR)/rtl/sscg_sync.sv
export SDC_FILE      = $(FLOW_DIR)/sscg_ctrl.sdc

# synthesis
export SYNTH_HDL_FRONTEND     = slang

# Yosys's generic abc pass, which runs before mapping with no delay target,
# turned the carry trees into ripple carries that missed clk_div at the slow
# corner, so only the Liberty mapping runs. It maps against the typical
# Liberty and so is given a target near the slow corner's speed.
export SYNTH_ARGS             = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# abc maps each module on its own: over the flattened block it met the
# reference domain's 40 ns paths and left the modulator's sums as ripples
export SYNTH_HIERARCHICAL = 1

# corners: the stock flow repairs only the corners that it is given
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.62
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# clock tree: Liberty's fanout limit of 8 binds the leaves, and the root
# needs buffers along its run
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill, which runs after detailed routing,
# because they are only clean when placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The machine is shared with the circuit benches, so the flow takes three
# cores and OpenROAD three threads.
export NUM_CORES = 3

# worst slack of each corner, for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
