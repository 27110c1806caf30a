************************************************************************
* elmw_hv_fill_1    fill cell, schematic
************************************************************************

.SUBCKT elmw_hv_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
