************************************************************************
* elmw_hv_settoff_1    SETTOFF flop, schematic
************************************************************************

.SUBCKT elmw_hv_settoff_1 D CLK Q Error_SET Error_SEU_bar VDD VSS
*.PININFO D:I CLK:I Q:O Error_SET:O Error_SEU_bar:O VDD:B VSS:B

* ---- local clocks
MN0  clk_bar CLK     VSS VSS sg13_hv_nmos m=1 w=700.00n l=450.00n ng=1
MP0  clk_bar CLK     VDD VDD sg13_hv_pmos m=1 w=800.00n l=450.00n ng=1
MN1  clk_buf clk_bar VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP1  clk_buf clk_bar VDD VDD sg13_hv_pmos m=1 w=1.00u   l=450.00n ng=1

* ---- input inverter
MN10 d_bar D VSS VSS sg13_hv_nmos m=1 w=400.00n l=450.00n ng=1
MP10 d_bar D VDD VDD sg13_hv_pmos m=1 w=800.00n l=450.00n ng=1

* ---- master latch, transparent while CLK is low
MN2  master     clk_bar    d_bar VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP2  master     clk_buf    d_bar VDD sg13_hv_pmos m=1 w=500.00n l=450.00n ng=1
MN3  master_bar master     VSS   VSS sg13_hv_nmos m=1 w=900.00n l=450.00n ng=1
MP3  master_bar master     VDD   VDD sg13_hv_pmos m=1 w=1.74u   l=450.00n ng=1
MN4  master     master_bar VSS   VSS sg13_hv_nmos m=1 w=300.00n l=1.00u   ng=1
MP4  master     master_bar VDD   VDD sg13_hv_pmos m=1 w=300.00n l=1.00u   ng=1

* ---- slave latch, transparent while CLK is high
* The nmos takes CLK itself, so that N falls one inverter after the edge.
MN5  N     CLK     master_bar VSS sg13_hv_nmos m=1 w=400.00n l=450.00n ng=1
MP5  N     clk_bar master_bar VDD sg13_hv_pmos m=1 w=1.74u   l=450.00n ng=1
MN6  N_bar N       VSS        VSS sg13_hv_nmos m=1 w=900.00n l=450.00n ng=1
MP6  N_bar N       VDD        VDD sg13_hv_pmos m=1 w=1.74u   l=450.00n ng=1
MN7  N     N_bar   VSS        VSS sg13_hv_nmos m=1 w=300.00n l=1.00u   ng=1
MP7  N     N_bar   VDD        VDD sg13_hv_pmos m=1 w=300.00n l=1.00u   ng=1

* ---- correction XOR, N_bar to q_int while td_node is high, else N_fresh
MN8  q_int td_node N_bar   VSS sg13_hv_nmos m=1 w=900.00n l=450.00n ng=1
MP8  q_int td_bar  N_bar   VDD sg13_hv_pmos m=1 w=1.00u   l=450.00n ng=1
MN9  q_int td_bar  N_fresh VSS sg13_hv_nmos m=1 w=900.00n l=450.00n ng=1
MP9  q_int td_node N_fresh VDD sg13_hv_pmos m=1 w=1.00u   l=450.00n ng=1

* ---- output inverter and local complement
MN30 Q         q_int VSS VSS sg13_hv_nmos m=1 w=900.00n l=450.00n ng=1
MP30 Q         q_int VDD VDD sg13_hv_pmos m=1 w=1.74u   l=450.00n ng=1
MN31 q_int_bar q_int VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP31 q_int_bar q_int VDD VDD sg13_hv_pmos m=1 w=1.00u   l=450.00n ng=1

* ---- detection XOR, compare = D xnor q_int, high when D and Q differ
MN11 compare D     q_int     VSS sg13_hv_nmos m=1 w=450.00n l=450.00n ng=1
MP11 compare d_bar q_int     VDD sg13_hv_pmos m=1 w=450.00n l=450.00n ng=1
MN12 compare d_bar q_int_bar VSS sg13_hv_nmos m=1 w=450.00n l=450.00n ng=1
MP12 compare D     q_int_bar VDD sg13_hv_pmos m=1 w=450.00n l=450.00n ng=1

* ---- error flop, falling edge
* The slave holds only through a high phase, so it has no keeper.
MN13 error_master     clk_buf          compare          VSS sg13_hv_nmos m=1 w=600.00n l=450.00n ng=1
MP13 error_master     clk_bar          compare          VDD sg13_hv_pmos m=1 w=600.00n l=450.00n ng=1
MN14 error_master_bar error_master     VSS              VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MP14 error_master_bar error_master     VDD              VDD sg13_hv_pmos m=1 w=600.00n l=450.00n ng=1
MN15 error_master     error_master_bar VSS              VSS sg13_hv_nmos m=1 w=300.00n l=2.00u   ng=1
MP15 error_master     error_master_bar VDD              VDD sg13_hv_pmos m=1 w=300.00n l=2.00u   ng=1
MN16 error_slave      clk_bar          error_master_bar VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MP16 error_slave      clk_buf          error_master_bar VDD sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MN17 Error_SET        error_slave      VSS              VSS sg13_hv_nmos m=1 w=400.00n l=450.00n ng=1
MP17 Error_SET        error_slave      VDD              VDD sg13_hv_pmos m=1 w=800.00n l=450.00n ng=1

* ---- TD delay chain, both delayed copies of N with sharp edges
MN19 N_fresh       N_bar     VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP19 N_fresh       N_bar     VDD VDD sg13_hv_pmos m=1 w=1.00u   l=450.00n ng=1
MN20 N_slow        N_fresh   VSS VSS sg13_hv_nmos m=1 w=300.00n l=3.00u   ng=1
MP20 N_slow        N_fresh   VDD VDD sg13_hv_pmos m=1 w=400.00n l=3.00u   ng=1
MN21 N_delayed     N_slow    VSS VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MP21 N_delayed     N_slow    VDD VDD sg13_hv_pmos m=1 w=600.00n l=450.00n ng=1
MN33 N_delayed_bar N_delayed VSS VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MP33 N_delayed_bar N_delayed VDD VDD sg13_hv_pmos m=1 w=600.00n l=450.00n ng=1

* ---- TD dynamic node
MN22 td_node N_bar         td_fall VSS sg13_hv_nmos m=1 w=480.00n l=450.00n ng=1
MN23 td_fall N_delayed     td_foot VSS sg13_hv_nmos m=1 w=900.00n l=450.00n ng=1
MN24 td_node N_fresh       td_rise VSS sg13_hv_nmos m=1 w=480.00n l=450.00n ng=1
MN29 td_rise N_delayed_bar td_foot VSS sg13_hv_nmos m=1 w=900.00n l=450.00n ng=1
MN25 td_foot clk_bar       VSS     VSS sg13_hv_nmos m=1 w=900.00n l=450.00n ng=1
MP22 td_node clk_bar       VDD     VDD sg13_hv_pmos m=1 w=1.30u   l=450.00n ng=1
MP23 td_node td_bar        VDD     VDD sg13_hv_pmos m=1 w=300.00n l=1.00u   ng=1
MN28 td_node td_bar        VSS     VSS sg13_hv_nmos m=1 w=300.00n l=1.00u   ng=1
MN26 td_bar  td_node       VSS     VSS sg13_hv_nmos m=1 w=900.00n l=450.00n ng=1
MP24 td_bar  td_node       VDD     VDD sg13_hv_pmos m=1 w=600.00n l=450.00n ng=1

* ---- Error_SEU_bar buffer
MN27 Error_SEU_bar td_bar VSS VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MP25 Error_SEU_bar td_bar VDD VDD sg13_hv_pmos m=1 w=600.00n l=450.00n ng=1
.ENDS
