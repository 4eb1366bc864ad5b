# Hacsa self-test controller on sky130hd, stock ORFS flow

FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hacsa_bist
export DESIGN_NICKNAME = hacsa_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/hacsa_bist.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# ABC reads its target in ps, and the flow would take the SDC's 20 (ns) for it.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Both corners are repaired, so one corner's fix can't break the other.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# A site of padding each side of every cell leaves the router room at the pins. Without it the
# first routing pass left about a hundred violations, and the stubborn-tile passes took a minute.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The port budgets count from the mean clock arrival, which exists only once the tree is built.
# The stock repair after CTS is skipped, and post_cts.tcl reads the SDC again before repairing.
# SDC_FILE is no longer set in that step, so the path goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HACSA_SDC = $(SDC_FILE)

export NUM_CORES = 1
