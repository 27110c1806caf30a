# ----------------------------------------------------------------------------
# elmw_rows.sdc    the rated 10 MHz clock and port budgets
# ----------------------------------------------------------------------------

create_clock -name clk -period 100.0 -waveform {0 3} [get_ports clk]
set_input_delay  10.0 -clock clk [get_ports {a* d}]
set_output_delay 10.0 -clock clk [get_ports {y* q error_set error_seu_bar clk_out hi lo}]
set_load 0.011 [all_outputs]
set_driving_cell -lib_cell elmw_hv_buf_1 -pin X [all_inputs]
