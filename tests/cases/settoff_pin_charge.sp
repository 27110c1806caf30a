* ----------------------------------------------------------------------------
* settoff_pin_charge.sp    charge that D and CLK of the flop draw per swing
* ----------------------------------------------------------------------------

.lib {models} {section}
.temp {temp}
.option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12 vntol=1e-6
.option gmin=1e-15
.include {netlist}

vdd   vdd 0 {vdd}

* ---- CLK with D held at the stored value, 0 then 1 ----

vc0   c0   0 pwl(0 0 0.958n 0 1.042n {vdd} 3.958n {vdd} 4.042n 0 5.958n 0 6.042n {vdd} 9.958n {vdd} 10.042n 0)
vmc0  c0   clk0 0
vc1   c1   0 pwl(0 0 0.958n 0 1.042n {vdd} 3.958n {vdd} 4.042n 0 5.958n 0 6.042n {vdd} 9.958n {vdd} 10.042n 0)
vmc1  c1   clk1 0
xc0   0    clk0 qc0 esc0 euc0 vdd 0 elmw_hv_settoff_1
xc1   vdd  clk1 qc1 esc1 euc1 vdd 0 elmw_hv_settoff_1

* ---- D with CLK low after one capture, stored 0 then 1 ----

vcl   cl   0 pwl(0 0 0.958n 0 1.042n {vdd} 3.958n {vdd} 4.042n 0)
vdl0  dl0  0 pwl(0 0 5.958n 0 6.042n {vdd} 9.958n {vdd} 10.042n 0)
vmdl0 dl0  dpl0 0
vdl1  dl1  0 pwl(0 {vdd} 5.958n {vdd} 6.042n 0 9.958n 0 10.042n {vdd})
vmdl1 dl1  dpl1 0
xdl0  dpl0 cl qdl0 esdl0 eudl0 vdd 0 elmw_hv_settoff_1
xdl1  dpl1 cl qdl1 esdl1 eudl1 vdd 0 elmw_hv_settoff_1

* ---- D with CLK high again after one capture, stored 0 then 1 ----

vch   ch   0 pwl(0 0 0.958n 0 1.042n {vdd} 3.958n {vdd} 4.042n 0 4.958n 0 5.042n {vdd})
vdh0  dh0  0 pwl(0 0 5.958n 0 6.042n {vdd} 9.958n {vdd} 10.042n 0)
vmdh0 dh0  dph0 0
vdh1  dh1  0 pwl(0 {vdd} 5.958n {vdd} 6.042n 0 9.958n 0 10.042n {vdd})
vmdh1 dh1  dph1 0
xdh0  dph0 ch qdh0 esdh0 eudh0 vdd 0 elmw_hv_settoff_1
xdh1  dph1 ch qdh1 esdh1 eudh1 vdd 0 elmw_hv_settoff_1

* 1 fF on every output
cqc0  qc0  0 1f
cesc0 esc0 0 1f
ceuc0 euc0 0 1f
cqc1  qc1  0 1f
cesc1 esc1 0 1f
ceuc1 euc1 0 1f
cql0  qdl0 0 1f
cesl0 esdl0 0 1f
ceul0 eudl0 0 1f
cql1  qdl1 0 1f
cesl1 esdl1 0 1f
ceul1 eudl1 0 1f
cqh0  qdh0 0 1f
cesh0 esdh0 0 1f
ceuh0 eudh0 0 1f
cqh1  qdh1 0 1f
cesh1 esdh1 0 1f
ceuh1 eudh1 0 1f

* N high, the error flop cleared and the TD node discharged, as at power-up
.ic v(xc0.n)={vdd} v(xc0.error_master)=0 v(xc0.td_node)=0
.ic v(xc1.n)={vdd} v(xc1.error_master)=0 v(xc1.td_node)=0
.ic v(xdl0.n)={vdd} v(xdl0.error_master)=0 v(xdl0.td_node)=0
.ic v(xdl1.n)={vdd} v(xdl1.error_master)=0 v(xdl1.td_node)=0
.ic v(xdh0.n)={vdd} v(xdh0.error_master)=0 v(xdh0.td_node)=0
.ic v(xdh1.n)={vdd} v(xdh1.error_master)=0 v(xdh1.td_node)=0

* Each swing is taken over 4 ns from 0.2 ns before its edge. The current at the window's end is
* read so that the test can show it carries no charge worth counting.
.control
tran 1p 14n 0 20p
meas tran clk0_first     integ i(vmc0) from=5.8n to=9.8n
meas tran clk0_second    integ i(vmc0) from=9.8n to=13.8n
meas tran clk0_end1      find  i(vmc0) at=9.8n
meas tran clk0_end2      find  i(vmc0) at=13.8n
meas tran clk1_first     integ i(vmc1) from=5.8n to=9.8n
meas tran clk1_second    integ i(vmc1) from=9.8n to=13.8n
meas tran clk1_end1      find  i(vmc1) at=9.8n
meas tran clk1_end2      find  i(vmc1) at=13.8n
meas tran dlow0_first    integ i(vmdl0) from=5.8n to=9.8n
meas tran dlow0_second   integ i(vmdl0) from=9.8n to=13.8n
meas tran dlow0_end1     find  i(vmdl0) at=9.8n
meas tran dlow0_end2     find  i(vmdl0) at=13.8n
meas tran dlow1_first    integ i(vmdl1) from=5.8n to=9.8n
meas tran dlow1_second   integ i(vmdl1) from=9.8n to=13.8n
meas tran dlow1_end1     find  i(vmdl1) at=9.8n
meas tran dlow1_end2     find  i(vmdl1) at=13.8n
meas tran dhigh0_first   integ i(vmdh0) from=5.8n to=9.8n
meas tran dhigh0_second  integ i(vmdh0) from=9.8n to=13.8n
meas tran dhigh0_end1    find  i(vmdh0) at=9.8n
meas tran dhigh0_end2    find  i(vmdh0) at=13.8n
meas tran dhigh1_first   integ i(vmdh1) from=5.8n to=9.8n
meas tran dhigh1_second  integ i(vmdh1) from=9.8n to=13.8n
meas tran dhigh1_end1    find  i(vmdh1) at=9.8n
meas tran dhigh1_end2    find  i(vmdh1) at=13.8n
meas tran q_clk0         find  v(qc0) at=13.8n
meas tran q_clk1         find  v(qc1) at=13.8n
meas tran q_dlow0        find  v(qdl0) at=13.8n
meas tran q_dlow1        find  v(qdl1) at=13.8n
meas tran q_dhigh0       find  v(qdh0) at=13.8n
meas tran q_dhigh1       find  v(qdh1) at=13.8n
.endc
.end
