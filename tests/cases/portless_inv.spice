* ----------------------------------------------------------------------------
* portless_inv.spice    inverter netlist that lacks its VSS port
* ----------------------------------------------------------------------------

.subckt portless_inv A Y VDD
X0 Y A 0 0 sg13_hv_nmos w=0.64u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=1.74u l=0.45u
.ends portless_inv
