export DESIGN_NAME = navbuf_lvl_dec
export DESIGN_NICKNAME = navbuf_lvl_dec
export PLATFORM = ihp-sg13g2

# run.py copies this folder and the RTL into the work folder's src/
SOURCE_DIR := $(dir $(DESIGN_CONFIG))
export VERILOG_FILES = $(SOURCE_DIR)navbuf_lvl_dec.sv
export SDC_FILE = $(SOURCE_DIR)navbuf_lvl_dec.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
LIBERTY_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# drive strength 1 only, and no decaps
export DONT_USE_CELLS = $(shell sed -nE 's/^[[:space:]]*cell[[:space:]]*\("?(sg13g2_[a-z0-9_]+_(2|4|8|16)|sg13g2_decap_[0-9]+)"?\).*/\1/p' $(SLOW_LIB_FILES) | grep -v '^sg13g2_fill_' | sort -u)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export DONT_BUFFER_PORTS = 1

# floorplan
export DIE_AREA = 0 0 72 72
export CORE_AREA = 17.76 18.9 54.24 52.92
export PLACE_DENSITY = 0.5

# timing-driven placement buffers every output with buf_1 cells, which leak about
# 100 nA more at fast_hot than the disabled current can spare
export GPL_TIMING_DRIVEN = 0

export PDN_TCL = $(SOURCE_DIR)pdn.tcl
export PRE_FLOORPLAN_TCL = $(SOURCE_DIR)floorplan_pre.tcl

# tracks on the cells' grid
export MAKE_TRACKS = $(SOURCE_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(SOURCE_DIR)fastroute.tcl

