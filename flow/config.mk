# NOVICA trim logic for OpenROAD-flow-scripts

export DESIGN_NAME = novica_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NOVICA_ROOT)/rtl/novica_trim.sv
export SDC_FILE = $(NOVICA_ROOT)/flow/novica_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# kit Liberty at both ends, typical for synthesis
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(NOVICA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(NOVICA_ROOT)/flow/fastroute.tcl

# fill without the kit's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
