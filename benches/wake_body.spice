* wake bench body: a burst of one band on the dual tank, stopped at the wake edge
.include receiver.spice
.include dual_tank.spice

* the step is set by a breakpoint grid of three points per rf period from the burst on, and by
* the 1 ns limit before it, so truncation-error control is switched off with trtol. left on it
* takes about 60 points per rf period and several times the cpu for the same result
.options gmin=1e-15 reltol=1e-5 trtol=1e4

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
.csparam tcheck={tburst+tclk}
.csparam tclk={tclk}
.csparam tclk0={tclk0}
.csparam threshold={band ? 0.002*code_b : 0.002*code_a}
.csparam supply={vdd}

* floating antenna, 50 ohm
vrf antenna tank_b dc 0 ac 1 sin(0 {amp} {fin} {tburst})
rsrc antenna tank_a 50
xtank tank_a tank_b 0 dual_tank

* rf step grid, from the burst on
vgrid grid 0 pwl(0 0 {1/fin/3} 1 {2/fin/3} 0) td={tburst} r=0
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

* source amplitude for vin_mv peak at the addressed tank node: a first guess from the ac
* gain, then a short transient with the receiver enabled corrects it for the rectifiers'
* large-signal input
ac lin 1 $fb $fb
if band = 0
  let amplitude = vin_mv / 1000 / abs(v(tank_a))
else
  let amplitude = vin_mv / 1000 / abs(v(tank_b))
end
set av = "$&amplitude"
set tb = "$&tburst"
alterparam amp=$av
alterparam tburst=1.1u
reset
tran 0.2n 1.4u 0 1n
if band = 0
  meas tran trial_pp pp v(tank_a) from=1.3u to=1.4u
else
  meas tran trial_pp pp v(tank_b) from=1.3u to=1.4u
end
let amplitude = $av * vin_mv / 500 / trial_pp
set av = "$&amplitude"
destroy all
alterparam amp=$av
alterparam tburst=$tb
reset

if band = 0
  stop when v(wake_a) gt $half
else
  stop when v(wake_b) gt $half
end
set tcs = "$&tcheck"
stop when time gt $tcs
tran 0.2n $tl 0 1n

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
