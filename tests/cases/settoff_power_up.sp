* ----------------------------------------------------------------------------
* settoff_power_up.sp    one SETTOFF flop started from given power-up nets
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

* power-up nets, as the characteriser sets them
.ic {start}

.control
tran 1p {stop}n 0 10p
{measures}
.endc
.end
