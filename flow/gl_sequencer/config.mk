# -----------------------------------------------------------------------------
# config.mk    ORFS configuration of gl_sequencer
# -----------------------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/../..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = gl_sequencer
export DESIGN_NICKNAME = gl_sequencer
export PLATFORM        = ihp-sg13g2

# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------
export VERILOG_FILES      = $(ROOT_DIR)/rtl/gl_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# Hand-placed cells of the RTL keep their type and size
export PRE_FLOORPLAN_TCL    = $(FLOW_DIR)/preserve.tcl
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/pre_place.tcl

# Row and data leave straight from their registers, because an output
# buffer costs 0.14 ns of the 0.85 ns that they get after CLK. Inputs keep
# their buffers, where hold repair can add delay.
export BUFFER_PORTS_ARGS = -inputs

# ---------------------------------------------------------------------------
# Clock tree and repair
# ---------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too. The tree builder puts a
# root and a second root for the registers above its leaves, and
# post_cts.tcl removes both, so that the clk port drives the leaves. gclk
# from gl_power drove all 24 sinks in the pin_timing bench, so its delay
# there covers the lighter load of the leaves.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_8
export CTS_ROOT_BUF     = sg13g2_buf_8
# Timing repair after the tree stops with ODB-0445 on the tree's default rule.
# Only clk gets a tree. The nets behind access_gate are the phases, timed as
# data, and keep their hand-placed delays.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none -clk_nets clk \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -buf_list $(CTS_BUF_LIST) -root_buf $(CTS_ROOT_BUF)
export PRE_CTS_TCL            = $(FLOW_DIR)/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.0
export TNS_END_PERCENT        = 100

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
