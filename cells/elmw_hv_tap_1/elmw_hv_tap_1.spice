************************************************************************
* elmw_hv_tap_1    tap cell, schematic
************************************************************************

.SUBCKT elmw_hv_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
