OLOWUR common-mode bench: equal 433 MHz tones on both rectifier inputs, codes at 8
.include receiver.spice

* the step comes from a breakpoint grid of two points per rf period, with truncation-error
* control off. it reads the rectified current about 22% low, which the row, a count of
* wakes from two paths driven alike, does not depend on; the levels it prints are low by as much
.options gmin=1e-15 reltol=1e-5 trtol=1e4 klu

* rxen rises 1 us into a high half; 10 us of settling, then the decisions at 20, 30, 40 and 50 us
.param amp=0.1 vin_mv=100 fin=433e6 tburst=1u
.csparam vin_mv={vin_mv}
.csparam supply={vdd}

* one 50 ohm source on each rectifier input, in phase
vrfa srca 0 dc 0 ac 1 sin(0 {amp} {fin} {tburst})
rsrca srca tank_a 50
vrfb srcb 0 dc 0 sin(0 {amp} {fin} {tburst})
rsrcb srcb tank_b 50
vgrid grid 0 pwl(0 0 {1/fin/2} 1 {2/fin/2} 0) td={tburst} r=0
rgrid grid 0 1k
cdec dec 0 5f
cdphase dphase 0 5f
.save v(tank_a) v(tank_b) v(wake_a) v(wake_b) v(xcore.rect_a) v(xcore.rect_b)
.control
set num_threads=1

* source amplitude: ac guess, then a short transient corrects it
ac lin 1 433e6 433e6
let amplitude = vin_mv / 1000 / abs(v(tank_a))
set av = "$&amplitude"
alterparam amp=$av
reset
tran 0.2n 1.3u 0 1n
meas tran trial_pp pp v(tank_a) from=1.2u to=1.3u
let amplitude = $av * vin_mv / 500 / trial_pp
set av = "$&amplitude"
destroy all
alterparam amp=$av
reset

tran 0.2n 51u 0 1n
meas tran pp_a pp v(tank_a) from=50u to=51u
meas tran pp_b pp v(tank_b) from=50u to=51u
let vin_a_mv = pp_a * 500
let vin_b_mv = pp_b * 500
print vin_a_mv vin_b_mv

* rectified levels, against the comparator's 0 to 0.45 V input range
let diff = (v(xcore.rect_a) - v(xcore.rect_b)) * 1000
meas tran diff_mv avg diff from=49.9u to=50u
meas tran rect_a_end avg v(xcore.rect_a) from=49.9u to=50u
meas tran rect_max max v(xcore.rect_a) from=11u to=51u
let rect_a_end_mv = rect_a_end * 1000
let rect_max_mv = rect_max * 1000
print rect_a_end_mv rect_max_mv

meas tran peak_a max v(wake_a) from=11u to=51u
meas tran peak_b max v(wake_b) from=11u to=51u
let wakes = (peak_a gt supply / 2) + (peak_b gt supply / 2)
print wakes
.endc
.end
