# ----------------------------------------------------------------------------
# cross_check_clock_energy_garbled.toml    deliberate test bug: CLK rise energy garbled
# ----------------------------------------------------------------------------

pin    = "CLK"
power  = true
tables = ["rise_power"]
text   = "0.16x"
