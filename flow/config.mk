# Flow configuration of the PLL control logic

# PROJECT is the project's root, given on make's command line
export DESIGN_NAME = pll_logic
export PLATFORM = ihp-sg13g2

# SystemVerilog through read_slang, built into Yosys, as benches/logic.py reads it
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SDC_FILE = $(PROJECT)/flow/pll_logic.sdc

# Floorplan: about 2,000 cells at a utilisation that leaves room for repair and routing
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair for both Liberty corners, with hold margin over sign-off's
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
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
export PRE_CTS_TCL = $(PROJECT)/flow/pre_cts.tcl
