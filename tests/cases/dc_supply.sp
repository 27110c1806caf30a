* ----------------------------------------------------------------------------
* dc_supply.sp    power that one input state draws at DC
* ----------------------------------------------------------------------------

.lib {models} {section}
.temp {temp}
.include {netlist}

vdd   vdd 0 {vdd}
vin   a   0 {level}
x1    {ports} {cell}

.control
op
let drawn = -({vdd} * i(vdd) + {level} * i(vin))
print drawn
.endc
.end
