# qt_logic on ihp-sg13g2

export PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = qt_logic
export PLATFORM = ihp-sg13g2

# Every source in rtl/ except the d_cosim wrapper
export VERILOG_FILES = $(sort $(filter-out %_cosim.sv,$(wildcard $(PROJECT_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export QT_SDC_FILE = $(SDC_FILE)

# Both Liberty corners
# The hold margin covers the 5 % derate of the timing that follows the flow.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# Floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die.
export CORE_UTILIZATION = 40
export CORE_MARGIN = 20

# Clock tree
# The ripple's generated clocks crash the tree builder, so they are made after
# it, and timing is repaired there with every clock in place. Liberty's
# fanout limit of 8 binds the tree as well, at the leaves and at the root.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Routing
# The stock tracks miss the cells' grid, which slows the router down.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Decap cells break rule M1.b next to some cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
