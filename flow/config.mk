export DESIGN_NAME = allstow_ctrl
export DESIGN_NICKNAME = allstow_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(ALLSTOW_ROOT)/rtl/*.sv))
export VERILOG_DEFINES = -D ALLSTOW_KIT_CELLS
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ALLSTOW_ROOT)/flow/allstow_ctrl.sdc

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
export POST_FINAL_REPORT_TCL = $(ALLSTOW_ROOT)/flow/corner_slack.tcl

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(ALLSTOW_ROOT)/flow/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING AND FILL
export FASTROUTE_TCL = $(ALLSTOW_ROOT)/flow/fastroute.tcl
# The kit's decap cells break M1.b beside routed nets, so fill is filler alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ABC takes the first period in the SDC (7.5 ns) unless told, and the divided
# clock's counter needs the 1.48 ns one.
export ABC_CLOCK_PERIOD_IN_PS = 1480
