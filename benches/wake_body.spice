* wake bench body: a burst of one band on the dual tank, stopped at the wake edge
.include receiver.spice
.include dual_tank.spice

* pA rectifier currents against uA of displacement current: see the rectifier bench
.options gmin=1e-15 reltol=1e-6 trtol=100

.param vin_mv=100 amp=0.1
.param fin={band ? 915e6 : 433e6}

* the burst starts just after a decision of its own test (A at 10 us, B at 20 us).
* The run ends after the second decision of that test, or after the other test's
* decision when the difference has not crossed the threshold within a period:
* the latency is then beyond two periods plus one, which is the limit.
.param tburst={band ? 20.2u : 10.2u}
.param tlast={band ? 41u : 31u}

.csparam band={band}
.csparam fin={fin}
.csparam vin_mv={vin_mv}
.csparam tburst={tburst}
.csparam tlast={tlast}
.csparam tcheck={tburst+tclk+0.3u}
.csparam tclk={tclk}
.csparam tclk0={tclk0}
.csparam threshold={band ? 0.002*code_b : 0.002*code_a}
.csparam supply={vdd}

* floating antenna, 50 ohm
vrf antenna tank_b dc 0 ac 1 sin(0 {amp} {fin} {tburst})
rsrc antenna tank_a 50
xtank tank_a tank_b 0 dual_tank

* breakpoints every 1/15 of the rf period from the burst on hold the step there,
* and leave the clock and logic before the burst to steps of up to 0.2 ns
vgrid grid 0 pwl(0 0 {1/fin/15} 1 {2/fin/15} 0) td={tburst} r=0
rgrid grid 0 1k
cdec dec 0 5f
cdphase dphase 0 5f

* netlist saves, which reset keeps; a control-block save is dropped by reset and every
* node is then kept, several GB for a run
.save v(tank_a) v(tank_b) v(wake_a) v(wake_b) v(xcore.rect_a) v(xcore.rect_b)
.control
set num_threads=1
set fb = "$&fin"
set tl = "$&tlast"
let halfv = supply / 2
set half = "$&halfv"

* source amplitude for vin_mv peak at the addressed tank node
ac lin 1 $fb $fb
if band = 0
  let amplitude = vin_mv / 1000 / abs(v(tank_a))
else
  let amplitude = vin_mv / 1000 / abs(v(tank_b))
end
set av = "$&amplitude"
alterparam amp=$av
reset

if band = 0
  stop when v(wake_a) gt $half
else
  stop when v(wake_b) gt $half
end
set tcs = "$&tcheck"
stop when time gt $tcs
tran 0.2n $tl

* the crossing of the code's threshold: the first 0.1 us window whose average difference
* is above it, so the rf ripple on the outputs cannot fake one
if band = 0
  let diff = v(xcore.rect_a) - v(xcore.rect_b)
else
  let diff = v(xcore.rect_b) - v(xcore.rect_a)
end
let t_cross = -1
let tw = tburst
let ended = time[length(time) - 1]
while tw lt ended - 0.1u
  set t1s = "$&tw"
  let tw = tw + 0.1u
  set t2s = "$&tw"
  meas tran window_avg avg diff from=$t1s to=$t2s
  if window_avg gt threshold
    let t_cross = tw
    break
  end
end

* go on to the second decision of the own test only if the difference has crossed
if t_cross gt 0 and ended lt tlast - 1n
  delete all
  if band = 0
    stop when v(wake_a) gt $half
  else
    stop when v(wake_b) gt $half
  end
  resume
end

* the addressed node's amplitude and rectified difference
let tend = time[length(time) - 1]
let tw0 = tend - 0.2u
set tws = "$&tw0"
if band = 0
  let node = v(tank_a)
  let diff = v(xcore.rect_a) - v(xcore.rect_b)
  let own = v(wake_a)
  let other = v(wake_b)
else
  let node = v(tank_b)
  let diff = v(xcore.rect_b) - v(xcore.rect_a)
  let own = v(wake_b)
  let other = v(wake_a)
end
set tes = "$&tend"
meas tran node_pp pp node from=$tws to=$tes
let vin_applied_mv = node_pp * 500
print vin_applied_mv

* a wake of the other band at any time is wrong
meas tran other_max max other
let wrong_wake = other_max gt supply / 2
print wrong_wake

* the wake edge, and the latency at the worst clock phase
let t_wake = -1
meas tran t_wake when own=$half rise=1
meas tran diff_end avg diff from=$tws to=$tes
let diff_end_mv = diff_end * 1000
print diff_end_mv
if t_cross gt 0
  let cross_us = (t_cross - tburst) * 1e6
  print cross_us
else
  let no_cross_within_us = (tend - tburst) * 1e6
  print no_cross_within_us
end
let ratio = vin_applied_mv / vin_mv
if t_cross gt 0 and t_wake gt 0 and ratio gt 0.98 and ratio lt 1.02
  let edge = tclk0 + floor((t_wake - tclk0) / tclk) * tclk
  let decision_ns = (t_wake - edge) * 1e9
  let latency_us = (t_cross - tburst + 2 * tclk + t_wake - edge) * 1e6
  print decision_ns latency_us
end
.endc
