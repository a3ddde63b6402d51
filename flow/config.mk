# march_bist through the kit's stock OpenROAD flow (flow/run.sh passes DESIGN_CONFIG as an absolute path)
FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = march_bist
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/march_bist.sv
export SDC_FILE      = $(FLOW_SOURCE)/constraint.sdc

# repair both corners, not the typical one alone
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# Liberty's fanout limit of 8 binds the clock tree too: at 100 um between buffers the root drove
# all 16 leaf buffers
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# tracks on the cells' grid, and a global router that leaves room for pin access
export MAKE_TRACKS   = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl
