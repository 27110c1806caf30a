* ----------------------------------------------------------------------------
* one_edge.sp    supply charge, delay and slew of one input edge
* ----------------------------------------------------------------------------

.lib {models} {section}
.temp {temp}
.include {netlist}

vdd   vdd 0 {vdd}
vin   in  0 pwl(0 {before} 1n {before} {ramp_end}n {after})
vmeter in a 0
x1    a out vdd 0 {cell}
cl    out 0 {load}p

.control
tran 0.1p {stop}n 0 1p
meas tran q      integ i(vdd) from=0 to={stop}n
meas tran qtail  integ i(vdd) from={tail}n to={stop}n
meas tran delay  trig v(a) val={half} {edge_in}=1 targ v(out) val={half} {edge_out}=1
meas tran slew   trig v(out) val={first} {edge_out}=1 targ v(out) val={second} {edge_out}=1
.endc
.end
