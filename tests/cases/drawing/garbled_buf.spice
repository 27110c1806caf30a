* ----------------------------------------------------------------------------
* garbled_buf.spice    buffer whose first device line lacks model and sizes
* ----------------------------------------------------------------------------

.SUBCKT elmw_hv_buf_1 A X VDD VSS
MN0 net1 A VSS VSS
MP0 net1 A VDD VDD sg13_hv_pmos m=1 w=1.20u l=450.00n ng=1
MN1 X net1 VSS VSS sg13_hv_nmos m=1 w=640.00n l=450.00n ng=1
MP1 X net1 VDD VDD sg13_hv_pmos m=1 w=1.74u l=450.00n ng=1
MN2 X net1 VSS VSS sg13_hv_nmos m=1 w=640.00n l=450.00n ng=1
MP2 X net1 VDD VDD sg13_hv_pmos m=1 w=1.74u l=450.00n ng=1
.ENDS
