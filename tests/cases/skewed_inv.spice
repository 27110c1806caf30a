* ----------------------------------------------------------------------------
* skewed_inv.spice    inverter with a weak nmos for the delay checks
* ----------------------------------------------------------------------------

.subckt skewed_inv A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
X1 Y A VDD VDD sg13_hv_pmos w=1.74u l=0.45u ad=0.5916p as=0.5916p pd=4.16u ps=4.16u
Cw0 Y VSS 0.5f
.ends skewed_inv
