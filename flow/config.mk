# ORFS design configuration of the sinc3 decimator on ihp-sg13g2; flow/decimator.sh sets HARQUEN_ROOT
export DESIGN_NAME = harquen_sinc3
export DESIGN_NICKNAME = harquen_sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HARQUEN_ROOT)/rtl/harquen_sinc3.sv
export SDC_FILE = $(HARQUEN_ROOT)/flow/harquen_sinc3.sdc

# the flow repairs both corners (the platform's SLOW_LIB_FILES and FAST_LIB_FILES), hold with a margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# tracks on the cells' grid and 30% held back in global routing: routing takes minutes, not tens of them
export MAKE_TRACKS = $(HARQUEN_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HARQUEN_ROOT)/flow/fastroute.tcl

# the clock is 390.625 ns, so synthesis maps for area
export ABC_AREA = 1
