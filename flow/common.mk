# Settings shared by both parts of the control logic on the kit's stock flow

FLOW_INPUTS := $(abspath $(dir $(DESIGN_CONFIG))..)
PROJECT_ROOT := $(abspath $(FLOW_INPUTS)/..)

export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/$(DESIGN_NAME).sv
export SDC_FILE = $(FLOW_INPUTS)/$(DESIGN_NAME)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the job encoding as written, as the netlists that the power benches simulate do.
export SYNTH_ARGS = -nofsm

# Repair against both Liberty corners, not the typical one alone. We take the kit's own Liberty,
# which the timing after the route reads too, in place of the platform's older copies.
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A sparse core routes in about two thirds of the time a dense one takes.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.45

# The stock grid's TopMetal rings and straps need a core of over 100 um, several times either
# part, so each part gets a grid of Metal1 rails and Metal4 straps with no ring.
export PDN_TCL = $(FLOW_INPUTS)/pdn.tcl
export CORE_MARGIN = 2.0

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid, and a routing layer adjustment of 0.3
export MAKE_TRACKS = $(FLOW_INPUTS)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl

# The platform's list holds decap cells, which we leave out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform would read the period from the SDC's first -period, which here is a variable.
export ABC_CLOCK_PERIOD_IN_PS = 10000
