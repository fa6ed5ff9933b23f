OLOWUR common-mode bench: equal 433 MHz tones on both rectifier inputs, codes at 8
.include receiver.spice
* The two paths are identical and driven alike, so the rectifiers' numerical drift at
* this tolerance is common to both and cancels in the difference that decides. Their
* absolute level here is not accurate; the rectifier bench has the accurate one.
.options reltol=1e-4

* rxen rises 1 us into a high half; 10 us of settling, then the decisions at 20, 30, 40 and 50 us
.param amp=0.1 vin_mv=100 fin=433e6
.csparam vin_mv={vin_mv}
.csparam supply={vdd}

* one 50 ohm source on each rectifier input, in phase
vrfa srca 0 dc 0 ac 1 sin(0 {amp} {fin} 1u)
rsrca srca tank_a 50
vrfb srcb 0 dc 0 sin(0 {amp} {fin} 1u)
rsrcb srcb tank_b 50
cdec dec 0 5f
cdphase dphase 0 5f
.save v(tank_a) v(tank_b) v(wake_a) v(wake_b) v(xcore.rect_a) v(xcore.rect_b)
.control
set num_threads=1
ac lin 1 433e6 433e6
let amplitude = vin_mv / 1000 / abs(v(tank_a))
set av = "$&amplitude"
alterparam amp=$av
reset
tran 0.1n 51u 0 115p
meas tran pp_a pp v(tank_a) from=50u to=51u
meas tran pp_b pp v(tank_b) from=50u to=51u
let vin_a_mv = pp_a * 500
let vin_b_mv = pp_b * 500
print vin_a_mv vin_b_mv
let diff = (v(xcore.rect_a) - v(xcore.rect_b)) * 1000
meas tran diff_mv avg diff from=49.9u to=50u
meas tran peak_a max v(wake_a) from=11u to=51u
meas tran peak_b max v(wake_b) from=11u to=51u
let wakes = (peak_a gt supply / 2) + (peak_b gt supply / 2)
print wakes
.endc
.end
