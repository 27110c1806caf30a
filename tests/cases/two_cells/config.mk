# ----------------------------------------------------------------------------
# config.mk    two-cell design for the written platform folder
# ----------------------------------------------------------------------------

export DESIGN_NAME          = two_cells
export DESIGN_NICKNAME      = two_cells
export PLATFORM             = elmw_hv

export SYNTH_NETLIST_FILES  = $(DESIGN_DIR)/two_cells.v
export SDC_FILE             = $(DESIGN_DIR)/two_cells.sdc

export CORNERS              = slow typ
export CORE_UTILIZATION     = 5
export CORE_ASPECT_RATIO    = 1
export OR_SEED              = 7
