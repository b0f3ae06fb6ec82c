# lasrc trim logic on IHP SG13G2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = lasrc_trim
export PLATFORM    = ihp-sg13g2

# keep the flow's folders out of FLOW_HOME
export WORK_HOME ?= $(abspath $(FLOW_DIR)/../build/flow)

# share the machine: four cores at most
export NUM_CORES ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

# the 100 MHz tester case: the widest timer
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/lasrc_trim.sv)
export VERILOG_TOP_PARAMS = TCLK_HZ 100000000 WINDOW 12800
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/lasrc_trim.sdc

# repair both corners with the kit's Liberty, as sign-off judges them
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# a 180 um core, 20 um inside the die for the power ring
export DIE_AREA  = 0 0 220 220
export CORE_AREA = 20 20 200 200
export PLACE_DENSITY = 0.6

# Liberty's fanout of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# tracks on the cells' grid, and room for detailed routing
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
