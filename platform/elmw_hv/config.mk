# ----------------------------------------------------------------------------
# config.mk    flow platform for rows of elmw_hv_site
# ----------------------------------------------------------------------------

# elmwatch.platform leaves this line out of the folder it writes
$(error $(PLATFORM_DIR) is the source of the elmw_hv platform: run make platform and point PLATFORM_DIR at build/platform/elmw_hv)

export PROCESS            = ihp-sg13g2

# ---- technology and views ---------------------------------------------------

export TECH_LEF           = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF             = $(PLATFORM_DIR)/elmw_hv.lef
export TYP_LIB_FILES     ?= $(PLATFORM_DIR)/lib/elmw_hv_typ_3p30V_25C.lib $(ADDITIONAL_TYP_LIBS)
export SLOW_LIB_FILES    ?= $(PLATFORM_DIR)/lib/elmw_hv_slow_3p00V_125C.lib $(ADDITIONAL_SLOW_LIBS)
export LIB_FILES         ?= $(TYP_LIB_FILES)
export GDS_FILES          = $(sort $(wildcard $(PLATFORM_DIR)/gds/elmw_hv_*.gds))
export KLAYOUT_TECH_FILE  = $(PLATFORM_DIR)/sg13g2.lyt

# ---- corners ----------------------------------------------------------------

# The flow looks a corner's Liberty up as <CORNER>_LIB_FILES and would stop late on any other name.
ifneq ($(filter-out typ slow,$(CORNERS)),)
$(error CORNERS names $(filter-out typ slow,$(CORNERS)), but the elmw_hv platform has the corners typ and slow only)
endif

# ---- extraction and checks --------------------------------------------------

export RCX_RULES         ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
export CDL_FILE          ?= $(PLATFORM_DIR)/cdl/elmw_hv.cdl
export KLAYOUT_DRC_FILE  ?= $(PLATFORM_DIR)/drc/elmw_hv.drc

# ---- cells the flow inserts -------------------------------------------------

export FILL_CELLS             = elmw_hv_fill_1
export TIEHI_CELL_AND_PORT    = elmw_hv_tie_1 HI
export TIELO_CELL_AND_PORT    = elmw_hv_tie_1 LO
export MIN_BUF_CELL_AND_PORTS = elmw_hv_buf_1 A X
export CTS_BUF_LIST           = elmw_hv_buf_1
export ABC_DRIVER_CELL        = elmw_hv_buf_1
export ABC_LOAD_IN_FF         = 5.0
export DONT_USE_CELLS         = elmw_hv_tap_1 elmw_hv_fill_1

# ---- floorplan and grid -----------------------------------------------------

export PLACE_SITE         = elmw_hv_site
export TAPCELL_TCL        = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL            = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V       ?= Metal2
export IO_PLACER_H       ?= Metal3
export CORE_MARGIN       ?= 3.36
export PLACE_DENSITY     ?= 0.55

# ---- routing ----------------------------------------------------------------

export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL      = $(PLATFORM_DIR)/fastroute.tcl
export POST_GLOBAL_ROUTE_TCL ?= $(PLATFORM_DIR)/keep_clock.tcl
export SET_RC_TCL         = $(PLATFORM_DIR)/setRC.tcl

# ---- supplies ---------------------------------------------------------------

export PWR_NETS_VOLTAGES ?= VDD 3.3
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= Metal1
