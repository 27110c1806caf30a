elmw_hv_buf_1 chain as hold padding
************************************************************************
* buf_chain.sp    buffer delay per stage in a chain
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
let vmid = 0.5*$supply
set vmid = "$&vmid"

* stimulus and wire load
set wire = "1f"
set ramp = 200
let rise_end = 1n + $ramp*1p
let fall_end = 11n + $ramp*1p
set input_wave = "PWL(0 0 1n 0 $&rise_end $supply 11n $supply $&fall_end 0)"

* circbyline folds case, so the model section goes through a file
echo ".lib cornerMOShv.lib mos_$corner" > corner.lib

* schematic of cells/elmw_hv_buf_1, M lines as X
circbyline buffer chain
circbyline .include corner.lib
circbyline .temp $temperature
circbyline .subckt elmw_hv_buf_1 a x vdd vss
circbyline XMN0 net1 a    vss vss sg13_hv_nmos m=1 w=440.00n l=450.00n ng=1
circbyline XMP0 net1 a    vdd vdd sg13_hv_pmos m=1 w=1.40u   l=450.00n ng=1
circbyline XMN1 x    net1 vss vss sg13_hv_nmos m=1 w=640.00n l=450.00n ng=1
circbyline XMP1 x    net1 vdd vdd sg13_hv_pmos m=1 w=1.74u   l=450.00n ng=1
circbyline .ends
circbyline VDD vdd 0 $supply
circbyline VA  n0  0 $input_wave
foreach stage 1 2 3 4 5 6 7 8 9 10
  let previous = $stage - 1
  circbyline XB$stage n$&previous n$stage vdd 0 elmw_hv_buf_1
  circbyline CW$stage n$stage 0 $wire
end
circbyline .end

tran 1p 21n

* stages 4 to 7, clear of the ramp and the unloaded end
meas tran rise_span trig v(n3) val=$vmid rise=1 targ v(n7)  val=$vmid rise=1
meas tran fall_span trig v(n3) val=$vmid fall=1 targ v(n7)  val=$vmid fall=1
meas tran rise_chain trig v(n0) val=$vmid rise=1 targ v(n10) val=$vmid rise=1
meas tran fall_chain trig v(n0) val=$vmid fall=1 targ v(n10) val=$vmid fall=1

let rise  = rise_span/4*1e12
let fall  = fall_span/4*1e12
let mean  = (rise + fall)/2
let fast  = min(rise, fall)
let four  = ceil(4000/mean)
let two   = ceil(2000/mean)
let four_fast = ceil(4000/fast)
let two_fast  = ceil(2000/fast)
let rise_chain = rise_chain*1e12
let fall_chain = fall_chain*1e12

echo
echo "corner $corner, supply $supply V, $temperature C, wire $wire per stage, ramp $ramp ps"
echo "schematic only, times in ps"
echo
echo "stage rise  $&rise"
echo "stage fall  $&fall"
echo "stage mean  $&mean"
echo "chain rise  $&rise_chain"
echo "chain fall  $&fall_chain"
echo
echo "buffers     mean  faster edge"
echo "4 ns        $&four  $&four_fast"
echo "2 ns        $&two  $&two_fast"
.endc

.end
