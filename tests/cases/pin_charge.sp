* ----------------------------------------------------------------------------
* pin_charge.sp    charge that input A draws over one swing
* ----------------------------------------------------------------------------

.lib {models} mos_tt
.temp 25
.include {netlist}

vdd   vdd 0 3.3
vin   in  0 pwl(0 0 1n 0 1.083n 3.3 6n 3.3 6.083n 0)
vmeter in a 0
x1    a y vdd 0 elmw_hv_inv_1
cl    y 0 1f

.control
tran 0.5p 12n 0 5p
meas tran qrise integ i(vmeter) from=0.9n to=5.9n
meas tran qfall integ i(vmeter) from=5.9n to=11.9n
.endc
.end
