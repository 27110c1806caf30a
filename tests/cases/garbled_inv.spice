* ----------------------------------------------------------------------------
* garbled_inv.spice    inverter netlist cut off before .ends
* ----------------------------------------------------------------------------

.subckt garbled_inv A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.64u l=0.
