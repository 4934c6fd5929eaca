# thctl, the burst sequencer, through OpenROAD-flow-scripts' stock flow on the ihp-sg13g2 platform.
# flow/run.sh calls the flow's Makefile with DESIGN_CONFIG = this file, PROJECT_DIR = the project's
# root and WORK_HOME = build/flow (all found at run time). The settings below follow the traps that
# `signoff help closing` lists for every kit and for ihp-sg13g2.

export DESIGN_NAME     = thctl
export DESIGN_NICKNAME = thctl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES ?= $(PROJECT_DIR)/rtl/thctl.sv
export SDC_FILE       = $(PROJECT_DIR)/flow/thctl.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the same path under a name of our own.
export THCTL_SDC      = $(PROJECT_DIR)/flow/thctl.sdc

# Two threads at most: CI runs the flow beside ngspice runs.
export NUM_CORES = 2

# Repair at both corners, not only the typical one (stdcell Liberty only: no macros).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# 100 ps of hold margin in repair: the flow's last slack was within 25 ps of sign-off's.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: a few tens of cells, so a small core; 30 % leaves room for hold buffers and
# keeps the clock gate's two output nets short. CORE_MARGIN (17.5 um) is the platform's, for the rings.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y, Metal1 to Metal5) and a layer
# adjustment of 0.3 in FastRoute: the platform's own tracks miss the grid.
export MAKE_TRACKS   = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree too, so leaves of 8 sinks at most and
# a buffer every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the built tree: no repair inside CTS; POST_CTS_TCL reads the SDC again
# with ::clock_tree_built set, repairs, and legalises.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl

# Fill without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
