# tafxc_sync on the stock ihp-sg13g2 flow
export DESIGN_NAME = tafxc_sync
export DESIGN_NICKNAME = tafxc_sync
export PLATFORM = ihp-sg13g2

# map to the flip-flop that tafxc_clk places, whose Q_N drives the output
export DONT_USE_CELLS += sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

export VERILOG_FILES = $(TAFXC_ROOT)/rtl/tafxc_sync.sv
export SDC_FILE = $(TAFXC_ROOT)/flow/tafxc_sync.sdc

# repair and time at both Liberty extremes
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.02

# one flip-flop inside the stock power rings
export DIE_AREA = 0 0 120 120
export CORE_AREA = 25 25 95 95
export PLACE_DENSITY = 0.30

# keep the flip-flop's output straight on its pin, because a port buffer eats the half-period budget
export DONT_BUFFER_PORTS = 1

# fanout limit of 8 on the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and lighter routing adjustment
export MAKE_TRACKS = $(TAFXC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TAFXC_ROOT)/flow/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0

export NUM_CORES = 2
