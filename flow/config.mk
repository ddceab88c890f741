CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(CONFIG_DIR)/..)

export DESIGN_NAME = hulda_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/hulda_ctrl.sv
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc

# timing at both Liberty ends
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
# The enable latches of the clock gates borrow on every path launched at their opening edge and
# always read zero setup slack, so a margin above zero only makes the resizer grow their cones.
export SETUP_SLACK_MARGIN = 0

# synthesis
export ABC_AREA = 1

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cell grid of 0.48 by 0.42, which slows the router.
export MAKE_TRACKS = $(CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 holds for the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Small buffers, as the clock edges at 12.288 MHz need no drive. No dummy loads and no delay buffers:
# the gates' latches and the registers need no balanced insertion delay, since STA checks each pair.
export CTS_BUF_LIST = sg13g2_buf_2
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list $(CTS_BUF_LIST) -dont_use_dummy_load -delay_buffer_derate 0

# no decap cells, which the stock flow would place after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
