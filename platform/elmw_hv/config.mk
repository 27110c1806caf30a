# ----------------------------------------------------------------------------
# config.mk    flow platform for rows of elmw_hv_site
# ----------------------------------------------------------------------------

export PROCESS            = ihp-sg13g2
export ELMW_ROOT         ?= $(abspath $(PLATFORM_DIR)/../../..)

# ---- technology and views ---------------------------------------------------

export TECH_LEF           = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF             = $(PLATFORM_DIR)/elmw_hv.lef
export LIB_FILES          = $(ELMW_ROOT)/lib/elmw_hv_typ_3p30V_25C.lib
export GDS_FILES          = $(sort $(wildcard $(ELMW_ROOT)/build/gds/elmw_hv_*.gds))
export KLAYOUT_TECH_FILE  = $(PLATFORM_DIR)/sg13g2.lyt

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
export SET_RC_TCL         = $(PLATFORM_DIR)/setRC.tcl

# ---- supplies ---------------------------------------------------------------

export PWR_NETS_VOLTAGES ?= VDD 3.3
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= Metal1
