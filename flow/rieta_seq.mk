export DESIGN_NAME = rieta_seq
export DESIGN_NICKNAME = rieta_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/rieta_seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/rieta_seq.sdc
export SEQ_SDC = $(SEQ_ROOT)/flow/rieta_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# the stock grid's TopMetal straps need a core of about 100 um
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.35

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(SEQ_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl

# liberty's fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing is repaired once the tree exists, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# fill cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
