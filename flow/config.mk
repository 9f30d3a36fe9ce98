# ------------------------------------------------------------------------------
# config.mk  ORFS design of the wake-up sequencer on ihp-sg13g2
# ------------------------------------------------------------------------------
BUCINA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
BUCINA_ROOT := $(abspath $(BUCINA_FLOW)/..)
KIT_LIB     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME     = bucina_seq
export DESIGN_NICKNAME = bucina_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BUCINA_ROOT)/rtl/bucina_seq.sv
export SDC_FILE      = $(BUCINA_FLOW)/constraint.sdc

# SDC_FILE is unset by the clock-tree stage, which sources the SDC again
export BUCINA_SDC = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The flow repairs both corners of the kit's Liberty, since the stock flow
# otherwise repairs only one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# ------------------------------------------------------------------------------
# Synthesis and floorplan
# ------------------------------------------------------------------------------
# The 6 um margin outside the rows takes the Activ and GatPoly fill that the
# kit's density rules need, since none may lie over a cell.
export ABC_AREA         = 1
export CORE_UTILIZATION = 55
export CORE_MARGIN      = 6
export PLACE_DENSITY    = 0.75
export PDN_TCL          = $(BUCINA_FLOW)/pdn.tcl

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# The hold margin covers the bench's 5 % derate on the clock tree
export SETUP_SLACK_MARGIN     = 0.2
export HOLD_SLACK_MARGIN      = 0.10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BUCINA_FLOW)/post_cts.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# The platform's tracks miss the cells' grid
export MAKE_TRACKS   = $(BUCINA_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(BUCINA_FLOW)/fastroute.tcl

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------
# Decap cells placed after detailed routing break the kit's Metal1 rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
export NUM_CORES = 1
