# ----------------------------------------------------------------------------
# two_cells.sdc    a virtual rated clock around the two cells
# ----------------------------------------------------------------------------

create_clock -name clk -period 100.0 -waveform {0 3}
set_input_delay  10.0 -clock clk [get_ports a]
set_output_delay 10.0 -clock clk [get_ports y]
set_load 0.011 [all_outputs]
