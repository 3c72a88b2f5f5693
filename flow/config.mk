export DESIGN_NAME = wake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PLACO_ROOT)/rtl/wake_seq.sv
export SDC_FILE = $(PLACO_ROOT)/flow/wake_seq.sdc
export SYNTH_HIERARCHICAL = 0

# Floorplan
# The platform's power grid stops with PDN-0185 on a core 45 um wide, so the core
# is 60 um square and the 880 um2 of cells fill about a quarter of it. Its corner
# sits on the 0.48 um site and 3.78 um row grid, so the tracks below meet the pins.
export DIE_AREA = 0 0 96 97
export CORE_AREA = 17.28 18.90 77.76 79.38
export PLACE_DENSITY = 0.6

# Corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' pin grid, which slows the router.
export MAKE_TRACKS = $(PLACO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PLACO_ROOT)/flow/fastroute.tcl

# Filler
# No decap cells. The fillers are placed just before detailed routing so that the
# router sees them, and the flow's own fill step afterwards finds no gaps.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PLACO_ROOT)/flow/fill.tcl
