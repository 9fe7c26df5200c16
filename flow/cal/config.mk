# Stock OpenROAD-flow-scripts run of the calibration logic (scripts/calflow.tcl drives it).
CAL_DIR  := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
CAL_ROOT := $(abspath $(CAL_DIR)/../..)

export DESIGN_NAME     = cal
export DESIGN_NICKNAME = cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES ?= $(CAL_ROOT)/rtl/cal.sv
export SDC_FILE       = $(CAL_DIR)/constraint.sdc

# Both extremes repaired, not the typical corner alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# About 12,500 um2 of logic (some 880 cells after synthesis) at about half the core; the ring sits in the 20 um margin.
export DIE_AREA  = 0 0 200 200
export CORE_AREA = 20 20 180 180
export PLACE_DENSITY = 0.55

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS   = $(CAL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CAL_DIR)/fastroute.tcl

# Fill without decap cells: fill placed before detailed routing is clean on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
export OR_SEED    = 42
export SYNTH_ARGS ?= -flatten
# No metal fill, IR-drop report or KLayout steps: only the routed, timed database is read.
export USE_FILL = 0
export SKIP_LAST_GASP = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
