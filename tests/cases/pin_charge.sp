* ----------------------------------------------------------------------------
* pin_charge.sp    charge that input A draws over one swing
* ----------------------------------------------------------------------------

.lib {models} {section}
.temp {temp}
.include {netlist}

vdd   vdd 0 {vdd}
vin   in  0 pwl(0 0 1n 0 1.083n {vdd} 6n {vdd} 6.083n 0)
vmeter in a 0
x1    a y vdd 0 {cell}
cl    y 0 1f

.control
tran 0.5p 12n 0 5p
meas tran qrise integ i(vmeter) from=0.9n to=5.9n
meas tran qfall integ i(vmeter) from=5.9n to=11.9n
.endc
.end
