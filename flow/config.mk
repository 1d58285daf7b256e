FLOW_SOURCES := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_SOURCES)/../rtl/sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCES)/sequencer.sdc

# The CTS stage has no SDC_FILE, so the hook finds it under this name.
export SEQUENCER_SDC = $(SDC_FILE)

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The platform keeps a 17.5 um margin for its power ring around the core.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_SOURCES)/tracks.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock's too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCES)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ROUTING
export FASTROUTE_TCL        = $(FLOW_SOURCES)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SOURCES)/fill.tcl

# Plain fillers only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)/corner_slack.tcl

export NUM_CORES = 2
