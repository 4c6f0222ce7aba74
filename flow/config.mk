# Dahrin logic flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
STDCELL_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = dahrin_logic
export DESIGN_NICKNAME = dahrin_logic
export PLATFORM = ihp-sg13g2

# Design
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, \
    ripple_counter.sv reference_divider.sv ptat_counter.sv conversion_control.sv dahrin_logic.sv)
export SDC_FILE = $(FLOW_DIR)/dahrin_logic.sdc
export DAHRIN_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# Keep the flops with Q only, as the project's synthesis does
# Each ripple stage then becomes dfrbpq and an inverter, and the inverter
# carries the next stage's clock.
export DONT_USE_CELLS += sg13g2_dfrbp_1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Build trees on the ports' clocks alone. Each ripple stage drives at most
# three clock pins, and a tree there only adds buffers and dummy loads that
# switch at the stage's rate.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -clk_nets {CLK_REF CLK_PTAT}
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05

# Route and finish
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
