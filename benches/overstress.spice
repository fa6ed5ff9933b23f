OLOWUR overstress bench: each band at its largest input, RXEN high and low
.include receiver.spice
.include dual_tank.spice

* large signals, so the default tolerances serve
.param amp=1 fin=433e6
.csparam supply={vdd}

vrf antenna tank_b dc 0 ac 1 sin(0 {amp} {fin} 2u)
rsrc antenna tank_a 50
xtank tank_a tank_b 0 dual_tank
cdec dec 0 5f
cdphase dphase 0 5f

* the nodes the check reads, as netlist saves so that reset keeps them
.save v(xcore.xrecta.xst1.p) v(xcore.xrecta.xst1.n) v(xcore.xrecta.xst2.p) v(xcore.xrecta.xst2.n) v(xcore.xrecta.xst3.p) v(xcore.xrecta.xst3.n)
.save v(xcore.xrecta.xst4.p) v(xcore.xrecta.xst4.n) v(xcore.xrecta.h1) v(xcore.xrecta.h2) v(xcore.xrecta.h3) v(xcore.rect_a)
.save v(xcore.xrecta.rxenb) v(tank_a) v(xcore.xrectb.xst1.p) v(xcore.xrectb.xst1.n) v(xcore.xrectb.xst2.p) v(xcore.xrectb.xst2.n)
.save v(xcore.xrectb.xst3.p) v(xcore.xrectb.xst3.n) v(xcore.xrectb.xst4.p) v(xcore.xrectb.xst4.n) v(xcore.xrectb.h1) v(xcore.xrectb.h2)
.save v(xcore.xrectb.h3) v(xcore.rect_b) v(xcore.xrectb.rxenb) v(tank_b) v(vdd)

.control
set num_threads=1
let worst = 0

* 1 V peak with RXEN high, 2 V peak with RXEN low, at each band, 10 us each
foreach case 1 2 3 4
  set fb = 433e6
  set node = tank_a
  set vwant = 1
  set tr = 1u
  if $case gt 2
    set fb = 915e6
    set node = tank_b
  end
  if $case = 2 or $case = 4
    set vwant = 2
    set tr = 1
  end
  alterparam fin=$fb
  alterparam trxen=$tr
  reset
  ac lin 1 $fb $fb
  let amplitude = $vwant / abs(v($node))
  set av = "$&amplitude"
  alterparam amp=$av
  reset
  let tmax = 1 / $fb / 20
  set tms = "$&tmax"
  tran 0.1n 12u 0 $tms

  * every terminal pair of the devices that the tank nodes reach: rectifier diodes, wells,
  * shunts, coupling capacitors and clamp, and the mux switches
  let peak = 0
  foreach side a b
    foreach stage 1 2 3 4
      let p = v(xcore.xrect{$side}.xst{$stage}.p)
      let n = v(xcore.xrect{$side}.xst{$stage}.n)
      let below = $stage - 1
      set lower = "$&below"
      if $stage = 1
        let low = 0 * p
      else
        let low = v(xcore.xrect{$side}.h{$lower})
      end
      if $stage = 4
        let high = v(xcore.rect_{$side})
      else
        let high = v(xcore.xrect{$side}.h{$stage})
      end
      let gate = v(xcore.xrect{$side}.rxenb)
      let rail = v(vdd)
      let input = v(tank_{$side})
      let peak = max(peak, vecmax(abs(p - low)))
      let peak = max(peak, vecmax(abs(high - p)))
      let peak = max(peak, vecmax(abs(n - low)))
      let peak = max(peak, vecmax(abs(high - n)))
      let peak = max(peak, vecmax(abs(rail - low)))
      let peak = max(peak, vecmax(abs(rail - p)))
      let peak = max(peak, vecmax(abs(rail - n)))
      let peak = max(peak, vecmax(abs(gate - p)))
      let peak = max(peak, vecmax(abs(gate - n)))
      let peak = max(peak, vecmax(abs(gate - high)))
      let peak = max(peak, vecmax(abs(high - low)))
      let peak = max(peak, vecmax(abs(p)))
      let peak = max(peak, vecmax(abs(n)))
      let peak = max(peak, vecmax(abs(high)))
      let peak = max(peak, vecmax(abs(input - p)))
    end
    let rect = v(xcore.rect_{$side})
    let peak = max(peak, vecmax(abs(rect)))
    let peak = max(peak, vecmax(abs(rail - rect)))
  end
  echo "case $case: $&peak V"
  let worst = max(worst, peak)
  set worst_so_far = "$&worst"
  destroy all
  let worst = $worst_so_far
end
let max_device_v = worst
print max_device_v
.endc
.end
