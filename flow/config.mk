# mash_test through the stock OpenROAD flow

# Paths below count from this file's folder, so the same file serves in the repository and in a
# run folder.
MASH_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = mash_test
export DESIGN_NICKNAME = mash_test
export PLATFORM        = ihp-sg13g2

# SystemVerilog through yosys's built-in slang front end (read_slang; no plugin to load).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(MASH_FLOW_DIR)/../rtl/mash_test.sv
export SDC_FILE           = $(MASH_FLOW_DIR)/constraint.sdc

# Timing at both ends of the kit's library corners, not at typical alone: the stock flow repairs
# (and reports) every corner it is given. slow = 1.08 V, 125 C; fast = 1.32 V, -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is the only tight check at a 195 ns clock (the synchroniser's flop to flop, rst_n's
# removal, at the fast corner): repair it to 0.2 ns, so that the slack after the final extraction
# stays clear of zero. Setup needs nothing of the flow's repair.
export HOLD_SLACK_MARGIN = 0.2

# A small die: the core is sized to the synthesised cells at 40% utilisation (the platform's
# CORE_MARGIN of 17.5 um around it holds the TopMetal1/2 core ring), square.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# The library's max fanout of 8 binds the clock tree too: at most 8 sinks a leaf cluster, and
# buffers every 100 um along the tree's wires from the root.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Routing tracks on the cells' grid (0.48 um sites across, 0.42 um down a 3.78 um row) on Metal1 to
# Metal5; the platform's own tracks miss it. Global routing with a 0.3 layer adjustment.
export MAKE_TRACKS   = $(MASH_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(MASH_FLOW_DIR)/fastroute.tcl

# Fill comes after detailed routing (5_3_fillcell): plain fillers only, as the decap cells have
# Metal1 shapes inside the cell that the finished routes did not keep clear of.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
