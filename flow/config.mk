FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FLOW_THREADS ?= 2
FLOW_SYNTH_ARGS ?= -noabc
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = wandqs_byte
export PLATFORM = sky130hd
export RTL_DIR ?= $(abspath $(FLOW_DIR)/../rtl)
export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE = $(FLOW_DIR)/wandqs_byte.sdc
# signoff's SDC helpers (at_mean_arrival) lie beside its installed command
export SIGNOFF_SDC_HELPERS := $(abspath $(dir $(realpath $(shell command -v signoff)))../sdc.tcl)
export WANDQS_SDC = $(SDC_FILE)

# SYNTHESIS
# Yosys's generic ABC pass saves a few cells here but lengthens the worst paths at the slow corner.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = $(FLOW_SYNTH_ARGS)
export ABC_CLOCK_PERIOD_IN_PS = 10000    # ABC takes its delay target in picoseconds

# CORNERS
# Slow is the library's corner below the 1.71 V and 105 C of the slow analog corner, and fast the
# one above the 1.89 V and -20 C of the fast analog corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export OR_SEED = 1

# TIMING REPAIR
# The port budgets follow the clock tree, so the constraints are read again once it is built and
# the repair after the tree runs from the hook instead of from the stock step.
export HOLD_SLACK_MARGIN = 0.15
# The repair aims 0.2 ns past zero, because the global route's parasitics eat into what it wins.
export SETUP_SLACK_MARGIN = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# FIGURES
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_grt.tcl

export NUM_CORES = $(FLOW_THREADS)
