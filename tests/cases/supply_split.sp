* ----------------------------------------------------------------------------
* supply_split.sp    VDD charge by terminal while A rises
* ----------------------------------------------------------------------------

.lib {models} {section}
.temp {temp}
.include {netlist}

vsource source 0 {vdd}
vwell   well   0 {vdd}
vwiring wiring 0 {vdd}
vin     a      0 pwl(0 0 1n 0 {ramp_end}n {vdd})
x1      a y source well wiring 0 {cell}
cl      y 0 {load}p

.control
tran 0.1p {stop}n 0 1p
meas tran qsource integ i(vsource) from=0 to={stop}n
meas tran qwell   integ i(vwell)   from=0 to={stop}n
meas tran qwiring integ i(vwiring) from=0 to={stop}n
meas tran qramp   integ i(vsource) from=1n to={ramp_end}n
meas tran qgate   integ i(vin)     from=0 to={stop}n
.endc
.end
