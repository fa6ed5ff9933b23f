OLOWUR reenable bench: a wake cleared by RXEN low does not return
.include receiver.spice

* no rf, so the rectifier tolerances of the rf benches are not needed
.options method=gear reltol=1e-4

* receiver enabled with WAKE_A set and rectifier A charged as a burst leaves it, RXEN low
* from 1 to 11 us, then four decisions at 20, 30, 40 and 50 us with no signal
.param rxen0=1 trxoff=1u trxen=11u tclk0=10u
.csparam supply={vdd}
.csparam trxen={trxen}

* both tank nodes rest on the bench's quiet antenna, 50 ohm to VSS
rtank_a tank_a 0 50
rtank_b tank_b 0 50
cdec dec 0 5f
cdphase dphase 0 5f

* state after a wake: every stage of A charged, A 100 mV above B, WAKE_A latched
.ic v(xcore.xrecta.h1)=0.025 v(xcore.xrecta.h2)=0.05 v(xcore.xrecta.h3)=0.075 v(xcore.rect_a)=0.1
.ic v(xcore.xrectb.h1)=0 v(xcore.xrectb.h2)=0 v(xcore.xrectb.h3)=0 v(xcore.rect_b)=0
.ic v(xcore.xwake.wake_a_n)=0 v(xcore.xwake.wake_b_n)={vdd}

.save v(wake_a) v(wake_b) v(xcore.rect_a) v(xcore.rect_b) v(xcore.ina) v(xcore.inb)
.control
set num_threads=1
tran 10n 51u 0 50n

* the starting state the bench claims
let diff = v(xcore.rect_a) - v(xcore.rect_b)
let held = v(xcore.ina) - v(xcore.inb)
meas tran wake_a_start avg v(wake_a) from=0.4u to=0.9u
meas tran diff_start avg diff from=0.4u to=0.9u
let wake_at_start = wake_a_start gt supply / 2
let diff_start_mv = diff_start * 1000
print wake_at_start diff_start_mv

* what is left when RXEN rises again
let t1 = trxen - 0.2u
set t1s = "$&t1"
set t2s = "$&trxen"
meas tran diff_left avg diff from=$t1s to=$t2s
meas tran held_left avg held from=$t1s to=$t2s
let diff_left_mv = diff_left * 1000
let held_left_mv = held_left * 1000
print diff_left_mv held_left_mv

* any wake after the re-enable
let t3 = trxen + 0.5u
set t3s = "$&t3"
meas tran peak_a max v(wake_a) from=$t3s to=51u
meas tran peak_b max v(wake_b) from=$t3s to=51u
let wakes = (peak_a gt supply / 2) + (peak_b gt supply / 2)
print wakes
.endc
.end
