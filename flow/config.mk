# Flow configuration of the PLL control logic

# PROJECT is the project's root, given on make's command line
export DESIGN_NAME = pll_logic
export PLATFORM = ihp-sg13g2

# SystemVerilog through read_slang, built into Yosys, as benches/logic.py reads it
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SDC_FILE = $(PROJECT)/flow/pll_logic.sdc

# Floorplan: about 2,900 cells after repair. At 30% and a site of padding beside each cell in detailed
# placement, pin access took 15 s instead of 50 s and detailed routing one iteration less than at 40%
# without padding (doc/notes/flow-route-cpu.md), which keeps the run inside its 10 CPU-minutes
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair for both Liberty corners, with margin over the 5% derate and corner RC that the bench's timing adds
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Clock tree: Liberty's fanout limit of 8 binds the leaves, the root needs buffers along its run
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a 0.3 layer adjustment for global routing
export MAKE_TRACKS = $(PROJECT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# Filler cells only: the platform's list holds decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The clock output's port buffer must not stop the reference's tree (doc/notes/flow-clock-port-buffer.md)
export PRE_CTS_TCL = $(PROJECT)/flow/pre_cts.tcl
