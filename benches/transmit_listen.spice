OLOWUR transmit-then-listen bench: a reply burst one period after the transmitter stops
.include dual_tank.spice

* reltol as in the wake benches, because the held difference is a few millivolts. a step of
* a tenth of the rf period serves the transmitter's swing and the burst alike
.options gmin=1e-15 reltol=1e-5 trtol=1e4
.param fin=433e6 amp_tx=1 amp_rx=0.1

* the transmitter runs from 0.2 us to a zero crossing near 4 us, and RXEN rises 1 us later,
* once the tanks have rung down. the burst starts one 10 us period after RXEN, and the first
* decision after it falls 5 us into the burst
.param ttx=0.2u
.param ttxend={0.2u + floor(3.8u*fin)/fin}
.param ten=5u
.param tburst={ten + 10u}
.param tfirst={ten + 5u}

vdd vdd 0 {vdd}

* floating antenna, 50 ohm
vac antenna source dc 0 ac 1
brf source tank_b v = (time > {ttx} && time < {ttxend}) ? {amp_tx}*sin(6.283185307*{fin}*(time - {ttx})) : ((time > {tburst}) ? {amp_rx}*sin(6.283185307*{fin}*(time - {tburst})) : 0)
rsrc antenna tank_a 50
xtank tank_a tank_b 0 dual_tank

* blocks on the tank nodes
xclampa tank_a 0 input_clamp
xclampb tank_b 0 input_clamp
xrecta tank_a rect_a rxen well_a vdd 0 rectifier
xrectb tank_b rect_b rxen well_b vdd 0 rectifier
xwells well_a well_b vdd 0 rectifier_bias

* input mux and comparator with codes at 0
xmux rect_a rect_b 0 0 test ck ina inb vdd 0 input_mux
xcmp ina inb ck rxs 0 0 0 0 0 0 0 0 0 0 outa outb dec vdd 0 comparator
couta outa 0 1f
coutb outb 0 1f
cdec dec 0 5f

* enables through 10 kohm, and the clock starts with a whole low half after RXEN rises
vrxen rxen_s 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
rrxen rxen_s rxen 10k
rrxs rxen_s rxs 10k
vck ck_s 0 pulse(0 {vdd} {tfirst} 2n 2n 5u 10u)
rck ck_s ck 10k
vtest test 0 0

.save v(tank_a) v(tank_b) v(vdd) v(ck) v(rect_a) v(rect_b) v(well_a) v(well_b) v(ina) v(inb)

.csparam ttxend={ttxend}
.csparam ten={ten}
.csparam tburst={tburst}

.control
set num_threads=1
define larger(x, y) (x + y + abs(x - y)) / 2

* amplitudes from the ac gain, 100 mV peak at tank A for the burst and 2 V peak for the
* transmitter. the second run has no transmitter and serves as the reference
ac lin 1 433e6 433e6
let gain = abs(v(tank_a))
let rx = 0.1 / gain
set rxs = "$&rx"
let tx = 2 / gain
set txs = "$&tx"
destroy all
let tmax = 1 / 433e6 / 10
set tms = "$&tmax"

foreach transmitter 1 0
  if $transmitter = 1
    alterparam amp_tx=$txs
  else
    alterparam amp_tx=0
  end
  alterparam amp_rx=$rxs
  reset
  tran 0.1n 20.1u 0 $tms

  let half = v(vdd)[0] / 2
  set halfs = "$&half"
  set tens = "$&ten"
  set txe = "$&ttxend"
  set tbs = "$&tburst"
  let tlate = tburst + 4u
  set tls = "$&tlate"
  let tdone = tburst + 5u
  set tds = "$&tdone"
  let well_low = -larger(-v(well_a), -v(well_b))
  let diff = v(ina) - v(inb)
  meas tran tank_tx_pp pp v(tank_a) from=1u to=$txe
  meas tran well_tx_low min well_low from=0 to=$tens
  meas tran well_a_enable find v(well_a) at=$tens
  meas tran well_b_enable find v(well_b) at=$tens
  meas tran well_a_burst find v(well_a) at=$tbs
  meas tran well_b_burst find v(well_b) at=$tbs
  meas tran rect_a_burst find v(rect_a) at=$tbs
  meas tran rect_b_burst find v(rect_b) at=$tbs
  meas tran tank_rx_pp pp v(tank_a) from=$tls to=$tds
  meas tran held_diff find diff when v(ck)=$halfs rise=2
  meas tran held_a find v(ina) when v(ck)=$halfs rise=2

  let tx_peak_v = tank_tx_pp / 2
  let vin_mv = tank_rx_pp / 2 * 1000
  let well_low_v = well_tx_low
  let well_a_enable_v = well_a_enable
  let well_b_enable_v = well_b_enable
  let well_a_burst_v = well_a_burst
  let well_b_burst_v = well_b_burst
  let rect_a_burst_mv = rect_a_burst * 1000
  let rect_b_burst_mv = rect_b_burst * 1000
  let held_diff_mv = held_diff * 1000
  let held_a_mv = held_a * 1000
  if $transmitter = 1
    print tx_peak_v vin_mv well_low_v well_a_enable_v well_b_enable_v
    print well_a_burst_v well_b_burst_v rect_a_burst_mv rect_b_burst_mv held_diff_mv held_a_mv
  else
    let quiet_vin_mv = vin_mv
    let quiet_well_a_burst_v = well_a_burst_v
    let quiet_well_b_burst_v = well_b_burst_v
    let quiet_held_diff_mv = held_diff_mv
    let quiet_held_a_mv = held_a_mv
    print quiet_vin_mv quiet_well_a_burst_v quiet_well_b_burst_v quiet_held_diff_mv quiet_held_a_mv
  end
  destroy all
end
.endc
.end
