#------------------------------------------------------------------------------
# config.mk - test port in the stock OpenROAD flow
#------------------------------------------------------------------------------
PORT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = testport
export DESIGN_NICKNAME    = testport
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PORT_FLOW)/../rtl/testport.sv
export SDC_FILE           = $(PORT_FLOW)/testport.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners -----------------------------------------------------------------
# The kit's own views, newer than the platform's copies: the bench times these.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05

# ---- floorplan ---------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(PORT_FLOW)/tracks.tcl

# ---- clock tree --------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- route -------------------------------------------------------------------
export FASTROUTE_TCL      = $(PORT_FLOW)/fastroute.tcl
# No decap: the kit's deck flags M1.b beside it.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
