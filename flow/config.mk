# Ilotra trim register on the stock ihp-sg13g2 flow

export DESIGN_NAME = ilotra_trim
export DESIGN_NICKNAME = ilotra_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ILOTRA_ROOT)/rtl/ilotra_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ILOTRA_ROOT)/flow/constraint.sdc

# Slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan with room for the core ring
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(ILOTRA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ILOTRA_ROOT)/flow/fastroute.tcl

# Filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
