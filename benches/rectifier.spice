OLOWUR rectifier bench

.include dual_tank.spice

* the rectifier nodes carry pA against uA of displacement current at RF, so the
* default tolerances leave a false drift of mV per us. reltol = 1e-6 settles it, and the step
* is held at 1/15 of the rf period with trtol relaxed, within 3% of reltol = 1e-7 at 1/40
.options gmin=1e-15 reltol=1e-6 trtol=100

.param fin=433e6 amp=0.1 tburst=0.5u
* band 1 runs the 433 MHz burst alone, band 2 the 915 MHz one, 0 both
.param band=0
.param tclk=10u

vdd vdd 0 {vdd}

* floating antenna, 50 ohm, burst after the receiver is enabled
vrf antenna TANK_B dc 0 ac 1 sin(0 {amp} {fin} {tburst})
rsrc antenna TANK_A 50
xtank TANK_A TANK_B 0 dual_tank

xrecta TANK_A RECT_A rxen WELL_A vdd 0 rectifier
xrectb TANK_B RECT_B rxen WELL_B vdd 0 rectifier
xbias WELL_A WELL_B vdd 0 rectifier_bias

* next stage: input mux and comparator, clocked at 100 kHz with codes at 0
xmux RECT_A RECT_B 0 0 test ck INA INB vdd 0 input_mux
xcmp INA INB ck vdd 0 0 0 0 0 0 0 0 0 0 OUTA OUTB DEC vdd 0 comparator

* enables and clock through 10 kohm with 2 ns edges
vrxen rxen_s 0 pwl(0 0 0.1u 0 0.102u {vdd})
rrxen rxen_s rxen 10k
vtest test 0 0
vband band 0 {band}
vck ck_s 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rck ck_s ck 10k

.save v(TANK_A) v(TANK_B) v(RECT_A) v(RECT_B) v(WELL_A) v(WELL_B)

.control
set num_threads=1

* one burst a band, 10 us long, 100 mV peak at the addressed tank node
let band_choice = @vband[dc]
foreach case 1 2
  if band_choice eq 3 - $case
    continue
  end
  if $case = 1
    set band = a
    set fb = 433e6
    set node = TANK_A
    let polarity = 1
  else
    set band = b
    set fb = 915e6
    set node = TANK_B
    let polarity = -1
  end

  * source amplitude from the tank's gain at the burst frequency
  alterparam fin=$fb
  reset
  ac lin 1 $fb $fb
  let source_amp = 0.1 / abs(v($node))
  set amp_value = "$&source_amp"
  alterparam amp=$amp_value
  reset
  let step = 1 / $fb / 15
  set step_value = "$&step"
  tran 0.1n 10.5u 0 $step_value

  let diff = polarity * (v(RECT_A) - v(RECT_B)) * 1000
  meas tran node_pp pp v($node) from=10u to=10.5u
  let vin_{$band}_mv = node_pp * 500
  meas tran idle_a avg v(RECT_A) from=0.4u to=0.5u
  meas tran idle_b avg v(RECT_B) from=0.4u to=0.5u
  let idle_a_{$band}_mv = idle_a * 1000
  let idle_b_{$band}_mv = idle_b * 1000
  meas tran well_a avg v(WELL_A) from=0.4u to=0.5u
  meas tran well_b avg v(WELL_B) from=0.4u to=0.5u
  let well_a_{$band}_mv = well_a * 1000
  let well_b_{$band}_mv = well_b * 1000
  meas tran top_a max v(RECT_A)
  meas tran top_b max v(RECT_B)
  let top_{$band}_mv = 1000 * max(top_a, top_b)
  print vin_{$band}_mv idle_a_{$band}_mv idle_b_{$band}_mv well_a_{$band}_mv well_b_{$band}_mv top_{$band}_mv

  * difference averaged over 0.1 us windows, so the rf ripple cannot fake a crossing
  let window = 0
  let crossing = 0
  while window lt 100
    let start = 0.5u + window * 0.1u
    let stop = start + 0.1u
    let level = -1e9
    meas tran level avg diff from=$&start to=$&stop
    if crossing eq 0
      if level gt 16
        let crossing = (stop - 0.5u) * 1e6
      end
    end
    if window eq 79
      let diff_8us_{$band}_mv = level
    end
    if window eq 99
      let diff_10us_{$band}_mv = level
    end
    let window = window + 1
  end
  print diff_8us_{$band}_mv diff_10us_{$band}_mv
  if crossing gt 0
    let t_cross_{$band}_us = crossing
    print t_cross_{$band}_us
  else
    let diff_end_{$band}_mv = diff_10us_{$band}_mv
    print diff_end_{$band}_mv
  end

  * traces every 50 ns for the datasheet plot, written after the measures because
  * setplot leaves the new plot current. the running integral of the difference
  * gives exact window means where the samples alias the rf ripple.
  let rect_area = integ(v(RECT_A) - v(RECT_B))
  set tran_plot = $curplot
  compose grid start=0 stop=10.5u lin=211
  setplot new
  let time = {$tran_plot}.grid
  setscale time
  let rect_a = interpolate({$tran_plot}.v(RECT_A))
  let rect_b = interpolate({$tran_plot}.v(RECT_B))
  let rect_diff = rect_a - rect_b
  let rect_area = interpolate({$tran_plot}.rect_area)
  set wr_singlescale
  set wr_vecnames
  wrdata rectifier_{$band}.dat rect_a rect_b rect_diff rect_area
  destroy all
end
.endc
.end
