export PLATFORM = ihp-sg13g2
export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_search.sv
export SDC_FILE = $(PROJECT_ROOT)/benches/flow/trim_search.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners are repaired, from the SLOW_LIB_FILES and FAST_LIB_FILES that the flow script passes
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# liberty allows a fanout of 8, and the clock tree is held to it too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid route in a third of the time of the platform's
export MAKE_TRACKS = $(PROJECT_ROOT)/benches/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/benches/flow/fastroute.tcl

# decap cells break the kit's rules; plain fill is placed before detailed routing so the router sees it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/benches/flow/fill.tcl

export OR_SEED = 1
