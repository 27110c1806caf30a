elmw_hv_inv_1 and elmw_hv_buf_1 sizing
************************************************************************
* inv_buf.sp    sizing runs for the inverter and buffer
************************************************************************

.control
set num_threads=1
set noinit

* corner, -D corner=ss on the command line
if $?corner = 0
  set corner = tt
end
strcmp typical $corner tt
if $typical = 0
  set supply      = 3.30
  set temperature = 25
else
  set supply      = 3.00
  set temperature = 125
end
let vlow  = 0.2*$supply
let vmid  = 0.5*$supply
let vhigh = 0.8*$supply
set vlow  = "$&vlow"
set vmid  = "$&vmid"
set vhigh = "$&vhigh"

* stimulus and load
set load = "22f"
set slew = 165
let rise_end = 1n + $slew*1p/0.6
let fall_end = 6n + $slew*1p/0.6
set input_wave = "PWL(0 0 1n 0 $&rise_end $supply 6n $supply $&fall_end 0)"

* circbyline folds case, so the model section goes through a file
echo ".lib cornerMOShv.lib mos_$corner" > corner.lib

echo
echo "corner $corner, supply $supply V, $temperature C, load $load, input slew $slew ps"
echo "widths in um, times in ps, input capacitance in fF"

* inverter candidates
set inverter_wn = ( 0.50 0.60 0.60 0.64 0.68 0.72 0.76 0.90 )
set inverter_wp = ( 1.15 1.38 1.74 1.74 1.74 1.74 1.74 1.74 )

echo
echo "cell  wn    wp    tplh  tphl  rise  fall  cin"
foreach index 1 2 3 4 5 6 7 8
  set wn = $inverter_wn[$index]
  set wp = $inverter_wp[$index]

  circbyline inverter $wn $wp
  circbyline .include corner.lib
  circbyline .temp $temperature
  circbyline VDD vdd 0 $supply
  circbyline VA  a   0 $input_wave
  circbyline XMN y a 0   0   sg13_hv_nmos w={$wn*1e-6} l=0.45u ng=1
  circbyline XMP y a vdd vdd sg13_hv_pmos w={$wp*1e-6} l=0.45u ng=1
  circbyline CL  y 0 $load
  circbyline .end

  tran 1p 11n
  meas tran tphl  trig v(a) val=$vmid  rise=1 targ v(y) val=$vmid  fall=1
  meas tran tplh  trig v(a) val=$vmid  fall=1 targ v(y) val=$vmid  rise=1
  meas tran tfall trig v(y) val=$vhigh fall=1 targ v(y) val=$vlow  fall=1
  meas tran trise trig v(y) val=$vlow  rise=1 targ v(y) val=$vhigh rise=1
  meas tran qrise integ i(va) from=1n to=5.5n
  meas tran qfall integ i(va) from=6n to=10.5n

  let tplh  = tplh*1e12
  let tphl  = tphl*1e12
  let trise = trise*1e12
  let tfall = tfall*1e12

  * edge charge over the swing, Miller charge included
  let cin   = (qfall - qrise)/(2*$supply)*1e15
  echo "inv   $wn  $wp  $&tplh  $&tphl  $&trise  $&tfall  $&cin"

  destroy all
  remcirc
end

* buffer first stage candidates, output stage as the inverter
set output_wn = 0.64
set output_wp = 1.74
set first_wn  = ( 0.30 0.36 0.40 0.40 0.44 0.44 0.52 0.64 )
set first_wp  = ( 0.80 0.98 1.30 1.40 1.20 1.40 1.40 1.74 )

echo
echo "cell  wn    wp    tplh  tphl  rise  fall  cin"
foreach index 1 2 3 4 5 6 7 8
  set wn = $first_wn[$index]
  set wp = $first_wp[$index]

  circbyline buffer $wn $wp
  circbyline .include corner.lib
  circbyline .temp $temperature
  circbyline VDD vdd 0 $supply
  circbyline VA  a   0 $input_wave
  circbyline XMN1 mid a   0   0   sg13_hv_nmos w={$wn*1e-6}        l=0.45u ng=1
  circbyline XMP1 mid a   vdd vdd sg13_hv_pmos w={$wp*1e-6}        l=0.45u ng=1
  circbyline XMN2 y   mid 0   0   sg13_hv_nmos w={$output_wn*1e-6} l=0.45u ng=1
  circbyline XMP2 y   mid vdd vdd sg13_hv_pmos w={$output_wp*1e-6} l=0.45u ng=1
  circbyline CL   y   0 $load
  circbyline .end

  tran 1p 11n
  meas tran tplh  trig v(a) val=$vmid  rise=1 targ v(y) val=$vmid  rise=1
  meas tran tphl  trig v(a) val=$vmid  fall=1 targ v(y) val=$vmid  fall=1
  meas tran trise trig v(y) val=$vlow  rise=1 targ v(y) val=$vhigh rise=1
  meas tran tfall trig v(y) val=$vhigh fall=1 targ v(y) val=$vlow  fall=1
  meas tran qrise integ i(va) from=1n to=5.5n
  meas tran qfall integ i(va) from=6n to=10.5n

  let tplh  = tplh*1e12
  let tphl  = tphl*1e12
  let trise = trise*1e12
  let tfall = tfall*1e12
  let cin   = (qfall - qrise)/(2*$supply)*1e15
  echo "buf   $wn  $wp  $&tplh  $&tphl  $&trise  $&tfall  $&cin"

  destroy all
  remcirc
end
.endc

.end
