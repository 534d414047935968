# Sequencer through the stock OpenROAD flow on ihp-sg13g2

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# kit Liberty
# The kit ships its 1.08 V slow corner at 125 C only, so that one is the slow corner here. The fast corner is
# 1.32 V at -40 C.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
# The platform's power ring needs a core of about 100 um, so the die is far larger than the logic.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# clock tree
# Liberty limits every net to a fanout of 8, the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

# Decap cells break the kit's rule M1.b, so only plain fillers are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
