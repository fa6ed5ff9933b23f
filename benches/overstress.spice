OLOWUR overstress bench: the blocks on the tank nodes at the largest inputs
.include dual_tank.spice

* large signals, so the default reltol serves (within 12 mV of reltol = 1e-4). the step is held
* at 1/20 of the rf period with truncation-error control off, which takes about a third of
* the points that the truncation control asks for
.options trtol=1e4
.param amp=1 fin=433e6 rxen_on=1
* only_case runs one of the four cases below, 0 runs them all; the sign-off
* runs each case apart, so the four share the cores
.param only_case=0
.csparam only_case={only_case}

vdd vdd 0 {vdd}

* floating antenna, 50 ohm, rf from 0.2 us
vrf antenna tank_b dc 0 ac 1 sin(0 {amp} {fin} 0.2u)
rsrc antenna tank_a 50
xtank tank_a tank_b 0 dual_tank

* blocks on the tank nodes
xclampa tank_a 0 input_clamp
xclampb tank_b 0 input_clamp
xrecta tank_a rect_a rxen well_a vdd 0 rectifier
xrectb tank_b rect_b rxen well_b vdd 0 rectifier
xwells well_a well_b vdd 0 rectifier_bias

* next stages: input mux and comparator with codes at 0
xmux rect_a rect_b 0 0 test ck ina inb vdd 0 input_mux
xcmp ina inb ck rxs 0 0 0 0 0 0 0 0 0 0 outa outb dec vdd 0 comparator
couta outa 0 1f
coutb outb 0 1f
cdec dec 0 5f

* enables through 10 kohm; the comparator clock runs at 100 kHz only while RXEN is high,
* rising at 2.5 us so the run holds both the tracking and the held half
vrxen rxen_s 0 {vdd*rxen_on}
rrxen rxen_s rxen 10k
rrxs rxen_s rxs 10k
vck ck_s 0 pulse(0 {vdd*rxen_on} 2.5u 2n 2n 5u 10u)
rck ck_s ck 10k
vtest test 0 0

* the nodes the check reads, as netlist saves so that reset keeps them
.save v(tank_a) v(tank_b) v(vdd) v(rxen) v(ck) v(test) v(rect_a) v(rect_b) v(well_a) v(well_b) v(ina) v(inb)
.save v(xrecta.xst1.p) v(xrecta.xst1.n) v(xrecta.xst2.p) v(xrecta.xst2.n) v(xrecta.xst3.p) v(xrecta.xst3.n)
.save v(xrecta.xst4.p) v(xrecta.xst4.n) v(xrecta.h1) v(xrecta.h2) v(xrecta.h3) v(xrecta.rxenb)
.save v(xrecta.cl1) v(xrecta.cl2) v(xrecta.store)
.save v(xrectb.xst1.p) v(xrectb.xst1.n) v(xrectb.xst2.p) v(xrectb.xst2.n) v(xrectb.xst3.p) v(xrectb.xst3.n)
.save v(xrectb.xst4.p) v(xrectb.xst4.n) v(xrectb.h1) v(xrectb.h2) v(xrectb.h3) v(xrectb.rxenb)
.save v(xrectb.cl1) v(xrectb.cl2) v(xrectb.store)
.save v(xwells.bias) v(xmux.select_a) v(xmux.select_b) v(xmux.lowpass_a) v(xmux.lowpass_b)
.save v(xmux.test_n) v(xmux.ck_n)
.save v(xcmp.common) v(xcmp.drain_a) v(xcmp.drain_b)

.control
set num_threads=1
* pointwise maximum of two waveforms
define larger(x, y) (x + y + abs(x - y)) / 2
define span(x, y) abs(x - y)
let worst = 0

* 1 V peak with RXEN high and 2 V peak with RXEN low, at each band
* with RXEN high the stack charges for several microseconds, so those runs are longer
set cases = ( 1 2 3 4 )
if only_case > 0
  set cases = "$&only_case"
end
foreach case $cases
  set fb = 433e6
  set node = tank_a
  set vwant = 1
  set on = 1
  set tstop = 12e-6
  if $case gt 2
    set fb = 915e6
    set node = tank_b
  end
  if $case = 2 or $case = 4
    set vwant = 2
    set on = 0
    set tstop = 6e-6
  end
  let tlast = $tstop - 1e-6
  let tbefore = $tstop - 2e-6
  set from = "$&tlast"
  set before = "$&tbefore"
  alterparam fin=$fb
  alterparam rxen_on=$on
  reset
  ac lin 1 $fb $fb
  let amplitude = $vwant / abs(v($node))
  set av = "$&amplitude"
  alterparam amp=$av
  reset
  let tmax = 1 / $fb / 20
  set tms = "$&tmax"
  tran 0.1n $tstop 0 $tms

  let vss = 0 * v(vdd)
  let rail = v(vdd)

  * clamps, each device between its tank node and VSS
  let clamp = span(v(tank_a), vss)
  let clamp = larger(clamp, span(v(tank_b), vss))

  * rectifier stages: coupling capacitors, diodes, well junctions and shunts
  let coupling = 0 * rail
  let diodes = 0 * rail
  let shunts = 0 * rail
  let wells = 0 * rail
  foreach side a b
    let tank = v(tank_{$side})
    let well = v(well_{$side})
    let gate = v(xrect{$side}.rxenb)
    let wells = larger(wells, span(well, rail))
    let wells = larger(wells, span(well, vss))
    let shunts = larger(shunts, span(gate, vss))
    let shunts = larger(shunts, span(gate, rail))
    let shunts = larger(shunts, span(gate, v(rxen)))
    foreach stage 1 2 3 4
      let p = v(xrect{$side}.xst{$stage}.p)
      let n = v(xrect{$side}.xst{$stage}.n)
      let below = $stage - 1
      set lower = "$&below"
      if $stage = 1
        let low = vss
      else
        let low = v(xrect{$side}.h{$lower})
      end
      if $stage = 4
        let high = v(rect_{$side})
      else
        let high = v(xrect{$side}.h{$stage})
      end
      let coupling = larger(coupling, span(p, tank))
      let coupling = larger(coupling, span(n, vss))
      let diodes = larger(diodes, span(low, p))
      let diodes = larger(diodes, span(p, high))
      let diodes = larger(diodes, span(low, n))
      let diodes = larger(diodes, span(n, high))
      let wells = larger(wells, span(low, well))
      let wells = larger(wells, span(p, well))
      let wells = larger(wells, span(n, well))
      let wells = larger(wells, span(high, well))
      let shunts = larger(shunts, span(p, gate))
      let shunts = larger(shunts, span(n, gate))
      let shunts = larger(shunts, span(high, gate))
      let shunts = larger(shunts, span(low, gate))
      let shunts = larger(shunts, span(p, low))
      let shunts = larger(shunts, span(n, low))
      let shunts = larger(shunts, span(high, low))
      let shunts = larger(shunts, span(p, vss))
      let shunts = larger(shunts, span(n, vss))
      let shunts = larger(shunts, span(high, vss))
      let shunts = larger(shunts, span(low, vss))
    end
  end

  * rectifier outputs: storage and its switch, output clamp, mux switches and filter, comparator inputs
  * and hold capacitors
  let outputs = 0 * rail
  let mux = 0 * rail
  let inputs = 0 * rail
  let test = v(test)
  let test_n = v(xmux.test_n)
  let ck = v(ck)
  let ck_n = v(xmux.ck_n)
  let common = v(xcmp.common)
  foreach side a b
    let out = v(rect_{$side})
    let first = v(xrect{$side}.cl1)
    let second = v(xrect{$side}.cl2)
    let store = v(xrect{$side}.store)
    let select = v(xmux.select_{$side})
    let lowpass = v(xmux.lowpass_{$side})
    let held = v(in{$side})
    let drain = v(xcmp.drain_{$side})
    let outputs = larger(outputs, span(out, vss))
    let outputs = larger(outputs, span(out, first))
    let outputs = larger(outputs, span(first, second))
    let outputs = larger(outputs, span(first, vss))
    let outputs = larger(outputs, span(second, vss))
    let outputs = larger(outputs, span(out, store))
    let outputs = larger(outputs, span(store, vss))
    let outputs = larger(outputs, span(store, v(rxen)))
    let mux = larger(mux, span(out, test_n))
    let mux = larger(mux, span(out, test))
    let mux = larger(mux, span(out, select))
    let mux = larger(mux, span(out, rail))
    let mux = larger(mux, span(select, test_n))
    let mux = larger(mux, span(select, test))
    let mux = larger(mux, span(select, vss))
    let mux = larger(mux, span(select, rail))
    let mux = larger(mux, span(select, lowpass))
    let mux = larger(mux, span(lowpass, vss))
    let mux = larger(mux, span(lowpass, rail))
    let mux = larger(mux, span(lowpass, ck))
    let mux = larger(mux, span(lowpass, ck_n))
    let mux = larger(mux, span(lowpass, held))
    let mux = larger(mux, span(held, ck))
    let mux = larger(mux, span(held, ck_n))
    let mux = larger(mux, span(held, rail))
    let inputs = larger(inputs, span(held, vss))
    let inputs = larger(inputs, span(held, common))
    let inputs = larger(inputs, span(held, drain))
    let inputs = larger(inputs, span(drain, common))
    let inputs = larger(inputs, span(drain, rail))
    let inputs = larger(inputs, span(common, rail))
  end

  * well bias
  let bias = v(xwells.bias)
  let wells = larger(wells, span(bias, rail))
  let wells = larger(wells, span(bias, vss))
  foreach side a b
    let wells = larger(wells, span(bias, v(well_{$side})))
  end

  let stress = larger(clamp, coupling)
  let stress = larger(stress, diodes)
  let stress = larger(stress, wells)
  let stress = larger(stress, shunts)
  let stress = larger(stress, outputs)
  let stress = larger(stress, mux)
  let stress = larger(stress, inputs)

  * the whole run and the microsecond before the last against the last show that the levels have peaked
  let swing = abs(v($node))
  let rect_top = larger(v(rect_a), v(rect_b))
  let well_low = -larger(-v(well_a), -v(well_b))
  meas tran swing_run max swing
  meas tran swing_before max swing from=$before to=$from
  meas tran swing_last max swing from=$from
  meas tran rect_run max rect_top
  meas tran rect_before max rect_top from=$before to=$from
  meas tran rect_last max rect_top from=$from
  meas tran well_run min well_low
  meas tran well_before min well_low from=$before to=$from
  meas tran well_last min well_low from=$from
  meas tran stress_run max stress
  meas tran stress_before max stress from=$before to=$from
  meas tran stress_last max stress from=$from
  meas tran rect_a_end avg v(rect_a) from=$from
  meas tran rect_b_end avg v(rect_b) from=$from
  echo "case $case, $fb Hz, $vwant V peak, RXEN $on; whole run, the us before the last, the last us"
  echo "  tank swing $&swing_run, $&swing_before, $&swing_last V"
  echo "  highest rectifier output $&rect_run, $&rect_before, $&rect_last V"
  echo "  lowest well $&well_run, $&well_before, $&well_last V"
  echo "  largest device voltage $&stress_run, $&stress_before, $&stress_last V"
  echo "  rectifier outputs averaged over the last us: A $&rect_a_end V, B $&rect_b_end V"
  let g_clamp = vecmax(clamp)
  let g_coupling = vecmax(coupling)
  let g_diodes = vecmax(diodes)
  let g_wells = vecmax(wells)
  let g_shunts = vecmax(shunts)
  let g_outputs = vecmax(outputs)
  let g_mux = vecmax(mux)
  let g_inputs = vecmax(inputs)
  echo "  by group: clamps $&g_clamp, coupling $&g_coupling, diodes $&g_diodes, wells $&g_wells"
  echo "  by group: shunts $&g_shunts, outputs $&g_outputs, mux $&g_mux, comparator $&g_inputs"
  if $case = 1
    let rect_a_433_mv = rect_a_end * 1000
    let rect_b_433_mv = rect_b_end * 1000
    print rect_a_433_mv rect_b_433_mv
  end
  if $case = 3
    let rect_a_915_mv = rect_a_end * 1000
    let rect_b_915_mv = rect_b_end * 1000
    print rect_a_915_mv rect_b_915_mv
  end
  let worst = larger(worst, stress_run)
  set worst_so_far = "$&worst"
  destroy all
  let worst = $worst_so_far
end
let max_device_v = worst
print max_device_v
.endc
.end
