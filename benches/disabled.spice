OLOWUR disabled bench: a 433 MHz burst for three periods with RXEN low
.include receiver.spice
.include dual_tank.spice
* the shunts hold every rectifier node while RXEN is low, so the pA accuracy of the
* wake benches is not needed here
.options reltol=1e-4

* rxen stays low for the whole run
.param trxen=1 amp=0.1 vin_mv=100 fin=433e6
.csparam vin_mv={vin_mv}
.csparam supply={vdd}

vrf antenna tank_b dc 0 ac 1 sin(0 {amp} {fin} 1u)
rsrc antenna tank_a 50
xtank tank_a tank_b 0 dual_tank
cdec dec 0 5f
cdphase dphase 0 5f
.save v(tank_a) v(wake_a) v(wake_b)
.control
set num_threads=1
ac lin 1 433e6 433e6
let amplitude = vin_mv / 1000 / abs(v(tank_a))
set av = "$&amplitude"
alterparam amp=$av
reset
tran 0.1n 32u 0 231p
meas tran node_pp pp v(tank_a) from=31u to=32u
let vin_applied_mv = node_pp * 500
print vin_applied_mv
meas tran peak_a max v(wake_a)
meas tran peak_b max v(wake_b)
let wakes = (peak_a gt supply / 2) + (peak_b gt supply / 2)
print wakes
.endc
.end
