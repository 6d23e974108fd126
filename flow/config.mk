export DESIGN_NAME = aladroop_encoder
export DESIGN_NICKNAME = aladroop_encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ENCODER_ROOT)/rtl/aladroop_encoder.sv
export SDC_FILE = $(ENCODER_ROOT)/flow/aladroop_encoder.sdc
export ENCODER_SDC = $(SDC_FILE)

# timing repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

export DIE_AREA = 0 0 130 130
export CORE_AREA = 22.5 22.5 107.5 107.5
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ports are timed against the propagated clock, so repair runs after the tree in post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ENCODER_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(ENCODER_ROOT)/flow/corner_slack.tcl

# tracks on the cells' grid
export MAKE_TRACKS = $(ENCODER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ENCODER_ROOT)/flow/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
