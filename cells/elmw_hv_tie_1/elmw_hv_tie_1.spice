************************************************************************
* elmw_hv_tie_1    thick-oxide tie cell, schematic
************************************************************************

.SUBCKT elmw_hv_tie_1 HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN0 LO HI VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP0 HI LO VDD VDD sg13_hv_pmos m=1 w=1.00u l=450.00n ng=1
.ENDS
