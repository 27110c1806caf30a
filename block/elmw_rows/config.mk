# ----------------------------------------------------------------------------
# config.mk    flow settings of the block elmw_rows
# ----------------------------------------------------------------------------

export DESIGN_NAME          = elmw_rows
export DESIGN_NICKNAME      = elmw_rows
export PLATFORM             = elmw_hv
export PLATFORM_DIR        ?= $(abspath $(DESIGN_DIR)/../../build/platform/elmw_hv)

export SYNTH_NETLIST_FILES  = $(DESIGN_DIR)/elmw_rows.v
export SDC_FILE             = $(DESIGN_DIR)/elmw_rows.sdc
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_report.tcl

export CORNERS              = typ slow
export CORE_UTILIZATION     = 30
# A square core at this utilisation is narrower than the SETTOFF flop.
export CORE_ASPECT_RATIO    = 0.4
export OR_SEED              = 7

# Timing-driven placement removes buffers first, and the chains here are the design.
export GPL_TIMING_DRIVEN    = 0
