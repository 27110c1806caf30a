* ----------------------------------------------------------------------------
* settoff_bench.sp    one SETTOFF flop started in Liberty state 0
* ----------------------------------------------------------------------------

.lib {models} {section}
.temp {temp}
.option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12 vntol=1e-6
.option gmin=1e-15
.include {netlist}

x1    {ports} elmw_hv_settoff_1
vdd   vdd  0 {vdd}
vd    d    0 {data}
vclk  clk  0 {clock}
cq    q    0 {load}p
cset  eset 0 1f
cseu  eseu 0 1f

* N high, the error flop cleared and the TD node discharged, as at power-up
.ic v(x1.n)={vdd} v(x1.error_master)=0 v(x1.td_node)=0

.control
tran 1p {stop}n 0 10p
{measures}
.endc
.end
