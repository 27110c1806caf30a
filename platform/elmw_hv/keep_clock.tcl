# ----------------------------------------------------------------------------
# keep_clock.tcl    the design's clock waveform after global route
# ----------------------------------------------------------------------------

# The flow's reference SDC step redefines each clock with its period alone, which moves the falling
# edge to half the period. The constraints this stage loaded bring the rated high phase back.
read_sdc $::env(RESULTS_DIR)/4_cts.sdc
set_propagated_clock [all_clocks]
