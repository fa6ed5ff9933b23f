OLOWUR rectifier idle bench

.include dual_tank.spice

.options gmin=1e-15 reltol=1e-6

.param tclk=10u

vdd vdd 0 {vdd}

* antenna at rest
rsrc TANK_B TANK_A 50
xtank TANK_A TANK_B 0 dual_tank

* each well through an ammeter
xrecta TANK_A RECT_A rxen well_a_in vdd 0 rectifier
xrectb TANK_B RECT_B rxen well_b_in vdd 0 rectifier
vwell_a WELL_A well_a_in 0
vwell_b WELL_B well_b_in 0
xbias WELL_A WELL_B vdd 0 rectifier_bias

* next stage: input mux and comparator, clocked at 100 kHz with codes at 0
xmux RECT_A RECT_B 0 0 test ck INA INB vdd 0 input_mux
xcmp INA INB ck vdd 0 0 0 0 0 0 0 0 0 0 OUTA OUTB DEC vdd 0 comparator

* RXEN high from the start, so the operating point is the level after a long idle.
* the clock starts low with the sampling switch closed, as it is between decisions.
vrxen rxen_s 0 {vdd}
rrxen rxen_s rxen 10k
vtest test 0 0
vck ck_s 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rck ck_s ck 10k

.save v(RECT_A) v(RECT_B) v(WELL_A) v(WELL_B) i(vwell_a) i(vwell_b)

.control
set num_threads=1

* one and a half clock periods after the operating point, read in the closed half
tran 10n 15u
meas tran level_a avg v(RECT_A) from=14u to=15u
meas tran level_b avg v(RECT_B) from=14u to=15u
meas tran well_a avg v(WELL_A) from=14u to=15u
meas tran well_b avg v(WELL_B) from=14u to=15u
meas tran junction_a avg i(vwell_a) from=14u to=15u
meas tran junction_b avg i(vwell_b) from=14u to=15u
let idle_a_mv = level_a * 1000
let idle_b_mv = level_b * 1000
let idle_diff_mv = (level_a - level_b) * 1000
let well_a_mv = well_a * 1000
let well_b_mv = well_b * 1000
let well_current_pa = max(junction_a, junction_b) * 1e12
print idle_a_mv idle_b_mv idle_diff_mv well_a_mv well_b_mv well_current_pa
.endc
.end
