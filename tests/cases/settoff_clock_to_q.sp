* elmw_hv_settoff_1 clock to Q from its waveforms
************************************************************************
* settoff_clock_to_q.sp    Q rise and fall written out, no measures
************************************************************************

.lib {models} {section}
.temp {temp}
.option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12 vntol=1e-6
.include {netlist}

x1 d clk q eset eseu vdd 0 elmw_hv_settoff_1
vdd  vdd 0 {vdd}
cq   q   0 10f

* rising clock edges at 2, 12 and 22 ns; D high from 7 to 17 ns
vclk clk 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 2.9n 10n)
vd   d   0 pulse(0 {vdd} 6.95n 0.1n 0.1n 9.9n 20n)

.control
tran 0.5p 25n 0 5p
wrdata {waves} v(clk) v(q)
.endc
.end
