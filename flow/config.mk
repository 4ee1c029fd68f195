# pievfc_trim through the stock OpenROAD-flow-scripts flow on ihp-sg13g2 (flow/run.sh calls it).
# FLOW_DIR is this folder, set by flow/run.sh; paths below hang on it so the flow runs from any folder.

export DESIGN_NAME     = pievfc_trim
export DESIGN_NICKNAME = pievfc_trim
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/pievfc_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/pievfc_trim.sdc
# the same SDC, read again after the clock tree (SDC_FILE is unset by then)
export TRIM_SDC           = $(FLOW_DIR)/pievfc_trim.sdc
# abc maps for area: 32 MHz leaves 30 ns of a 31.25 ns cycle to logic a few gates deep
export ABC_AREA              = 1
export ABC_CLOCK_PERIOD_IN_PS = 31250

# Repair at both ends of the kit's Liberty: setup at slow (1.08 V, 125 C), hold at fast (1.32 V, -40 C).
# The platform's SLOW_LIB_FILES and FAST_LIB_FILES are the stdcell views; there is no macro.
export CORNERS           = slow fast
# hold repaired to 0.1 ns beyond the SDC's own 0.1 ns uncertainty, for the gap between the flow's
# placement and global-route parasitics and the routed extraction (it closed at 0.098 ns)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# Floorplan: a fixed die, so the bench's area is the block's and not a utilisation's outcome.
# Synthesis gives about 9,000 um2 of cells (83 flops are 45% of it); the core, 245 sites by 30 rows
# (117.6 x 113.4 um, its corner on the 0.48 x 3.78 um site grid), starts 68% full and ends about 76%
# full after the tree, port buffers and hold repair. The 17.8 and 18.9 um margins hold the platform's
# TopMetal1/2 ring (4.5 + 5 + 2 + 5 um).
export DIE_AREA  = 0 0 153.12 151.20
export CORE_AREA = 17.76 18.90 135.36 132.30
# global placement's target: just above what it finds it needs (0.76 to 0.77 with its pin-density
# allowance; below that it warns, GPL-0302, and raises the target itself)
export PLACE_DENSITY = 0.78

# Tracks on the cells' grid (0.48 um across, 0.42 um up) on Metal1..Metal5
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 sinks at most, and buffers along
# the root every 50 um (at 100 um the root buffer drove all 16 leaf buffers, twice the limit)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Port budgets count from the tree's mean arrival (/opt/signoff/sdc.tcl): the SDC is read again once
# the tree stands, and timing is repaired after that (flow/post_cts.tcl) instead of inside cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Filler only (no decap cells), placed before detailed routing so the router sees it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl
# no metal density fill: the block is a macro inside the converter, filled at the top level
export USE_FILL = 0
