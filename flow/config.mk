# sinc3 decimator on sky130hd

# Locate the project from this file
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sinc3
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sinc3.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for area
# The worst path, from bs taken half a period before the edge, keeps 100 ns of slack at the slow corner,
# so the smaller netlist wins.
export ABC_AREA = 1

# Repair and time the slow and fast corners
# The kit has no view at 125 C: the slow one is taken 0.1 V below the supply's 1.7 V minimum to stand in
# for the 25 C above its 100 C, and the fast one at 1.95 V, above the 1.9 V maximum, at -40 C.
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the core for a small block
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Keep the run lean
# One thread and no stage reports, since the bench times the routed block itself. The repair after
# global routing is skipped: the repair after the clock tree leaves it nothing at 250 ns (same slacks
# with and without it), and it costs a seventh of the run.
export NUM_CORES = 1
export SKIP_REPORT_METRICS = 1
export SKIP_INCREMENTAL_REPAIR = 1
