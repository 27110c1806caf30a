# ----------------------------------------------------------------------------
# elmw_rows.sdc    the rated 10 MHz clock and port budgets
# ----------------------------------------------------------------------------

create_clock -name clk -period 100.0 -waveform {0 3} [get_ports clk]
set_input_delay  10.0 -clock clk [get_ports {a* d}]
set_output_delay 10.0 -clock clk [get_ports {y* q error_set error_seu_bar clk_out hi lo}]
set_load 0.011 [all_outputs]
set_driving_cell -lib_cell elmw_hv_buf_1 -pin X [all_inputs]

# The flop's error flop samples D xor Q at the falling edge, so new data may reach D only after the
# high phase plus the falling-edge hold. OpenSTA adds the capture clock's latency and the flop's
# hold_falling to a minimum delay that ends at its D, so the value here is the high phase alone.
set_min_delay 3.0 -from [get_ports d] -to [get_pins u_flop/D]
