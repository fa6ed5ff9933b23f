OLOWUR rectifier bench

.include dual_tank.spice

* the rectifier nodes carry pA against uA of displacement current at RF, so the
* default tolerances leave a false drift of mV per us. reltol settles it, and the step is held
* at 1/40 of the rf period with trtol relaxed, which is within 5% of 1/200 of the period
.options gmin=1e-15 reltol=1e-6 trtol=100

.param vin_mv=100 fin=433e6 amp=0.1 tburst=0.5u
.param tclk=10u

vdd vdd 0 {vdd}

* floating antenna, 50 ohm, burst after the receiver is enabled
vrf antenna TANK_B dc 0 ac 1 sin(0 {amp} {fin} {tburst})
rsrc antenna TANK_A 50
xtank TANK_A TANK_B 0 dual_tank

xrecta TANK_A RECT_A rxen vdd 0 rectifier
xrectb TANK_B RECT_B rxen vdd 0 rectifier

* next stage: input mux and comparator, clocked at 100 kHz with codes at 0
xmux RECT_A RECT_B 0 0 test ck INA INB vdd 0 input_mux
xcmp INA INB ck vdd 0 0 0 0 0 0 0 0 0 0 OUTA OUTB DEC vdd 0 comparator

* enables and clock through 10 kohm with 2 ns edges
vrxen rxen_s 0 pwl(0 0 0.1u 0 0.102u {vdd})
rrxen rxen_s rxen 10k
vtest test 0 0
.save v(TANK_A) v(TANK_B) v(RECT_A) v(RECT_B)
vck ck_s 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rck ck_s ck 10k

.control
set num_threads=1

* idle offset, no rf
alterparam amp=0
reset
tran 1n 4u 0 1n
let diff = (v(RECT_A) - v(RECT_B)) * 1000
meas tran idle_offset_mv avg diff from=3u to=4u

* 433 mhz at 100 mv peak: gain of the tank at the burst frequency first
foreach case 1 2 3 4
  set fb = 433e6
  set vwant = 0.1
  set node = TANK_A
  if $case = 2
    set fb = 915e6
    set node = TANK_B
  end
  if $case = 3
    set vwant = 0.06
  end
  if $case = 4
    set vwant = 0.14
  end
  alterparam fin=$fb
  reset
  ac lin 1 $fb $fb
  let amplitude = $vwant / abs(v($node))
  set av = "$&amplitude"
  alterparam amp=$av
  reset
  let tmax = 1 / $fb / 40
  set tms = "$&tmax"
  tran 0.1n 10.5u 0 $tms
  let ncyc = floor(100e-9 * $fb)
  let t5 = 5.5e-6 - ncyc / $fb
  let t10 = 10.5e-6 - ncyc / $fb
  set t5s = "$&t5"
  set t10s = "$&t10"
  let diff = (v(RECT_A) - v(RECT_B)) * 1000
  let outa = v(RECT_A) * 1000
  if $case = 1
    meas tran vin_a_pp pp v(TANK_A) from=10u to=10.5u
    let vin_a_mv = vin_a_pp * 500
    print vin_a_mv
    meas tran diff_5us_mv avg diff from=$t5s to=5.5u
    meas tran diff_10us_mv avg diff from=$t10s to=10.5u
  end
  if $case = 2
    meas tran vin_b_pp pp v(TANK_B) from=10u to=10.5u
    let vin_b_mv = vin_b_pp * 500
    print vin_b_mv
    meas tran a_minus_b_10us avg diff from=$t10s to=10.5u
    let b_minus_a_10us_mv = -a_minus_b_10us
    print b_minus_a_10us_mv
  end
  if $case = 3
    meas tran out_60mv_10us_mv avg outa from=$t10s to=10.5u
  end
  if $case = 4
    meas tran out_140mv_10us_mv avg outa from=$t10s to=10.5u
  end
end
.endc
.end
