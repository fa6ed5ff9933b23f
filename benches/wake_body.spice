* wake bench body: a burst of one band meets a listening receiver
.include receiver.spice
.include dual_tank.spice

* the step is set by a breakpoint grid of three points per rf period from the burst on, and by
* the 1 ns limit before it, so truncation-error control is switched off with trtol. left on it
* takes about 60 points per rf period and several times the cpu for the same result
.options gmin=1e-15 reltol=1e-5 trtol=1e4 klu

.param vin_mv=100 amp=0.1 long_us=0
.param fin={band ? 915e6 : 433e6}

* listening receiver: rxen high from the operating point, so the wells and the stack rest
* where their junction current leaves them. both wakes start clear, and the divider starts
* enabled with the phase of the own test, so the first rising edge is a decision of that
* test and the burst starts just after it. the states are set by .ic, because at 1.5 V
* gmin stepping drops a .nodeset and both wakes came out set
.param rxen0=1 trxoff=1 trxen=2 tclk0=0.1u
.param tburst={tclk0+0.2u}
.param phase0={band ? 0 : 1}
.ic v(xcore.xwake.wake_a_n)={vdd} v(xcore.xwake.wake_b_n)={vdd}
.ic v(xcore.xdivider.enable_master)={vdd} v(xcore.xdivider.rxs_master)={vdd}
.ic v(xcore.xdivider.phase_master)={vdd*phase0}

* the other test decides 9.8 us into the burst and the own test 19.8 us into it
.param tother={tclk0+tclk}
.param town={tclk0+2*tclk}

.csparam band={band}
.csparam fin={fin}
.csparam vin_mv={vin_mv}
.csparam long_us={long_us}
.csparam tburst={tburst}
.csparam tother={tother}
.csparam town={town}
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
.save v(tank_a) v(tank_b) v(wake_a) v(wake_b) v(xcore.ina) v(xcore.inb)
.save v(xcore.rect_a) v(xcore.well_a)
.control
set num_threads=1
set fb = "$&fin"
let halfv = supply / 2
set half = "$&halfv"

* source amplitude for vin_mv peak at the addressed tank node: a first guess from the ac
* gain, then a short transient of the listening receiver corrects it for the rectifiers'
* large-signal input
ac lin 1 $fb $fb
if band = 0
  let amplitude = vin_mv / 1000 / abs(v(tank_a))
else
  let amplitude = vin_mv / 1000 / abs(v(tank_b))
end
set av = "$&amplitude"
let trial_end = tburst + 0.3u
let trial_from = trial_end - 0.1u
set te = "$&trial_end"
set tf = "$&trial_from"
alterparam amp=$av
reset
tran 0.2n $te 0 1n
if band = 0
  meas tran trial_pp pp v(tank_a) from=$tf to=$te
else
  meas tran trial_pp pp v(tank_b) from=$tf to=$te
end
let amplitude = $av * vin_mv / 500 / trial_pp
set av = "$&amplitude"
destroy all
alterparam amp=$av
reset

* the run ends 0.2 us after the other test's decision, or at the own wake; a long run
* (long_us above 0) goes on to the own wake for at most that much burst
let halt = long_us gt 0 ? tburst + long_us * 1u : tother + 0.2u
let tlast = long_us gt 0 ? halt : town + 0.3u
set hs = "$&halt"
set tl = "$&tlast"
if band = 0
  stop when v(wake_a) gt $half
else
  stop when v(wake_b) gt $half
end
stop when time gt $hs
tran 0.2n $tl 0 1n

* the held difference, read while the sampling switch is closed (clock low) in 0.1 us
* windows from 0.1 us after each falling edge; the first window above the code's
* threshold is the crossing
if band = 0
  let diff = v(xcore.ina) - v(xcore.inb)
else
  let diff = v(xcore.inb) - v(xcore.ina)
end
let t_cross = -1
let ended = time[length(time) - 1]
let edge = tclk0 + tclk / 2
while edge lt ended and t_cross lt 0
  let tw = edge + 0.1u
  let closed_end = edge + tclk / 2
  while tw lt closed_end - 0.05u and tw lt ended - 0.1u and t_cross lt 0
    set t1s = "$&tw"
    let tw = tw + 0.1u
    set t2s = "$&tw"
    meas tran window_avg avg diff from=$t1s to=$t2s
    if window_avg gt threshold
      let t_cross = tw
    end
  end
  let edge = edge + tclk
end

* go on to the own test's decision only if the difference has crossed
if long_us = 0 and t_cross gt 0 and ended lt tlast - 1n
  delete all
  if band = 0
    stop when v(wake_a) gt $half
  else
    stop when v(wake_b) gt $half
  end
  resume
end

* the held difference again, over the whole run after a resume
if band = 0
  let diff = v(xcore.ina) - v(xcore.inb)
else
  let diff = v(xcore.inb) - v(xcore.ina)
end

* the listening state at the burst: well and rectifier levels
meas tran well_at_burst find v(xcore.well_a) at=$&tburst
meas tran rect_a_at_burst find v(xcore.rect_a) at=$&tburst
let well_at_burst_mv = well_at_burst * 1000
let rect_at_burst_mv = rect_a_at_burst * 1000
print well_at_burst_mv rect_at_burst_mv

* the difference and common mode held at the other test's decision, over the last
* 0.1 us of closed switch before its rising edge
let held_from = tother - 0.1u
set hf = "$&held_from"
set ho = "$&tother"
meas tran held_diff avg diff from=$hf to=$ho
let common = (v(xcore.ina) + v(xcore.inb)) / 2
meas tran held_cm avg common from=$hf to=$ho
let held_diff_mv = held_diff * 1000
let held_cm_mv = held_cm * 1000
print held_diff_mv held_cm_mv

* a long run also gives the difference held at its last decision
if long_us gt 0
  let last_edge = tclk0 + floor((time[length(time) - 1] - tclk0) / tclk) * tclk
  let last_from = last_edge - 0.1u
  set lf = "$&last_from"
  set le = "$&last_edge"
  meas tran last_held avg diff from=$lf to=$le
  let last_held_mv = last_held * 1000
  let last_decision_us = (last_edge - tburst) * 1e6
  print last_held_mv last_decision_us
end

* the addressed node's amplitude
let tend = time[length(time) - 1]
let tw0 = tend - 0.2u
set tws = "$&tw0"
set tes = "$&tend"
if band = 0
  let node = v(tank_a)
  let own = v(wake_a)
  let other = v(wake_b)
else
  let node = v(tank_b)
  let own = v(wake_b)
  let other = v(wake_a)
end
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
if t_cross gt 0
  let cross_us = (t_cross - tburst) * 1e6
  print cross_us
end
if t_wake gt 0
  let wake_in_burst_us = (t_wake - tburst) * 1e6
  print wake_in_burst_us
end
let ratio = vin_applied_mv / vin_mv
if t_cross gt 0 and t_wake gt 0 and ratio gt 0.98 and ratio lt 1.02
  let edge = tclk0 + floor((t_wake - tclk0) / tclk) * tclk
  let decision_ns = (t_wake - edge) * 1e9
  let latency_us = (t_cross - tburst + 2 * tclk + t_wake - edge) * 1e6
  print decision_ns latency_us
end
.endc
