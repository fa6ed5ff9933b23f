OLOWUR input clamp bench: its load on the tank nodes at the wake level
.include dual_tank.spice

.param amp=0.1 fin=433e6

vdd vdd 0 {vdd}

* floating antenna, 50 ohm; each clamp reads its current through a zero-volt source
vrf antenna tank_b dc 0 ac 1 sin(0 {amp} {fin})
rsrc antenna tank_a 50
xtank tank_a tank_b 0 dual_tank
vsense_a tank_a clamp_a 0
vsense_b tank_b clamp_b 0
xclampa clamp_a 0 input_clamp
xclampb clamp_b 0 input_clamp

* the rectifiers share the tank nodes, enabled through 10 kohm
xrecta tank_a rect_a rxen well_a vdd 0 rectifier
xrectb tank_b rect_b rxen well_b vdd 0 rectifier
xwells well_a well_b vdd 0 rectifier_bias
vrxen rxen_s 0 {vdd}
rrxen rxen_s rxen 10k
.save v(tank_a) v(tank_b) i(vsense_a) i(vsense_b)

.control
set num_threads=1

* 100 mV peak at each band: small-signal capacitance, then the current over 20 cycles once settled
foreach case 1 2
  set band = a
  set fb = 433e6
  if $case = 2
    set band = b
    set fb = 915e6
  end
  alterparam fin=$fb
  reset
  ac lin 1 $fb $fb
  let omega = 2 * pi * $fb
  let cap_ff = imag(i(vsense_{$band}) / v(tank_{$band})) / omega * 1e15
  let amplitude = 0.1 / abs(v(tank_{$band}))
  set cap = "$&cap_ff"
  set av = "$&amplitude"
  alterparam amp=$av
  reset
  let tmax = 1 / $fb / 100
  set tms = "$&tmax"
  let tstart = 100e-9
  let tend = tstart + 20 / $fb
  set t1 = "$&tstart"
  set t2 = "$&tend"
  tran 1p $t2 0 $tms
  let power = v(tank_{$band}) * i(vsense_{$band})
  meas tran vin_pp pp v(tank_{$band}) from=$t1 to=$t2
  meas tran i_pp pp i(vsense_{$band}) from=$t1 to=$t2
  meas tran p_avg avg power from=$t1 to=$t2
  let vin_mv = vin_pp * 500
  let peak_ua = i_pp * 0.5e6
  let loss_ua = 2 * p_avg / (vin_pp / 2) * 1e6
  echo "band $band at $fb Hz: $&vin_mv mV peak, $cap fF, $&peak_ua uA peak, $&loss_ua uA in phase"
  if $case = 1
    let clamp_cap_a_ff = $cap
    let clamp_current_a_ua = peak_ua
    let clamp_loss_a_ua = loss_ua
    print clamp_cap_a_ff clamp_current_a_ua clamp_loss_a_ua
  else
    let clamp_cap_b_ff = $cap
    let clamp_current_b_ua = peak_ua
    let clamp_loss_b_ua = loss_ua
    print clamp_cap_b_ff clamp_current_b_ua clamp_loss_b_ua
  end
  destroy all
end
.endc
.end
