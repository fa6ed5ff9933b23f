* rectifier block for the model: both tanks, both rectifiers and their bias, loaded by
* the input mux with its clock held low, so the sampling switch stays closed throughout
* tolerances of the rectifier bench
.options gmin=1e-15 reltol=1e-6 trtol=100

.param fin=433e6 amp=0.1 tburst=0.5u rxen0=1

vdd vdd 0 {vdd}
vvin vin_level 0 {vin}

vrf antenna TANK_B dc 0 ac 1 sin(0 {amp} {fin} {tburst})
rsrc antenna TANK_A 50
xtank TANK_A TANK_B 0 dual_tank

xrecta TANK_A RECT_A rxen WELL_A vdd 0 rectifier
xrectb TANK_B RECT_B rxen WELL_B vdd 0 rectifier
xbias WELL_A WELL_B vdd 0 rectifier_bias

xmux RECT_A RECT_B 0 0 0 ck INA INB vdd 0 input_mux
* the comparator's input capacitance with its clock low, 88.4 fF at tt, as kit capacitors;
* the extracted comparator itself took three times the cpu for no other effect with ck low
xload_a INA 0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xload_b INB 0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

vrxen rxen_s 0 pwl(0 {vdd*rxen0} 0.1u {vdd*rxen0} 0.102u {vdd})
rrxen rxen_s rxen 10k
vck ck_s 0 0
rck ck_s ck 10k

.control
set num_threads=1

* resting level after a long idle, RXEN high
op
let rect_idle_mv = v(RECT_A)*1000
let rect_idle_diff_mv = (v(RECT_A) - v(RECT_B))*1000
print rect_idle_mv rect_idle_diff_mv
destroy all

* rms noise at rest with RXEN high, at the outputs and at the held comparator inputs; above
* 1 GHz the ideal tank elements resonate with the stack, so the band stops there
noise v(RECT_A,RECT_B) vrf dec 10 1 1g
let rect_noise_uv = onoise_total*1e6
print rect_noise_uv
noise v(INA,INB) vrf dec 10 1 1g
let input_noise_uv = onoise_total*1e6
print input_noise_uv
destroy all

* share of the tank swing that reaches the diodes through the coupling capacitors, at rest
ac lin 1 433e6 433e6
let rect_coupling = (abs(v(xrecta.xst1.p)) + abs(v(xrecta.xst2.p)) + abs(v(xrecta.xst3.p)) + abs(v(xrecta.xst4.p)))/4/abs(v(TANK_A))
print rect_coupling
destroy all

* burst run from RXEN low, enabled at 0.1 us
alterparam rxen0=0
reset
save v(TANK_A) v(TANK_B) v(RECT_A) v(RECT_B)

* source amplitude for vin peak at TANK_A
ac lin 1 433e6 433e6
let vin_value = @vvin[dc]
let source_amp = vin_value / abs(v(TANK_A))
set amp_value = "$&source_amp"
alterparam amp=$amp_value
reset
* step 1/15 of the 433 MHz period, as in the rectifier bench
tran 0.1n 10.5u 0 0.154n

let diff = v(RECT_A) - v(RECT_B)
meas tran idle_diff avg diff from=0.4u to=0.5u
meas tran diff_1 avg diff from=1.4u to=1.5u
meas tran diff_2 avg diff from=2.4u to=2.5u
meas tran diff_5 avg diff from=5.4u to=5.5u
meas tran diff_10 avg diff from=10.4u to=10.5u
meas tran node_a pp v(TANK_A) from=10u to=10.5u
meas tran node_b pp v(TANK_B) from=10u to=10.5u
let rect_diff_1us_mv = (diff_1 - idle_diff) * 1000
let rect_diff_2us_mv = (diff_2 - idle_diff) * 1000
let rect_diff_5us_mv = (diff_5 - idle_diff) * 1000
let rect_diff_10us_mv = (diff_10 - idle_diff) * 1000
let vin_a_mv = node_a * 500
let vin_b_mv = node_b * 500
print rect_diff_1us_mv rect_diff_2us_mv rect_diff_5us_mv rect_diff_10us_mv vin_a_mv vin_b_mv
.endc
.end
