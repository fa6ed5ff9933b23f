OLOWUR early decision bench: the other band's test decides 0.4 us into a burst
.include receiver.spice
.include dual_tank.spice

* truncation-error control stays on, because the held value is the ripple's value at the
* instant the switch opens. trtol=50 takes 25 to 30 points per rf period once the burst is on
.options gmin=1e-15 reltol=1e-5 trtol=50 klu

.param band=0 phase=0 vin_mv=100 amp=0.1
.param fin={band ? 915e6 : 433e6}

* listening receiver, both wakes clear, the divider enabled with the phase of the own test:
* the own test decides with no rf at tclk0, the switch is closed for the low half, and the
* burst starts 0.4 us before the other test's decision, in sixths of an rf period
.param rxen0=1 trxoff=1 trxen=2 tclk0=0.1u
.param phase0={band ? 0 : 1}
.param tother={tclk0+tclk}
.param tburst={tother-0.4u+phase/6/fin}
.ic v(xcore.xwake.wake_a_n)={vdd} v(xcore.xwake.wake_b_n)={vdd}
.ic v(xcore.xdivider.enable_master)={vdd} v(xcore.xdivider.rxs_master)={vdd}
.ic v(xcore.xdivider.phase_master)={vdd*phase0}

.csparam band={band}
.csparam fin={fin}
.csparam vin_mv={vin_mv}
.csparam tburst={tburst}
.csparam tother={tother}
.csparam supply={vdd}

* floating antenna, 50 ohm
vrf antenna tank_b dc 0 ac 1 sin(0 {amp} {fin} {tburst})
rsrc antenna tank_a 50
xtank tank_a tank_b 0 dual_tank
cdec dec 0 5f
cdphase dphase 0 5f

.save v(tank_a) v(tank_b) v(wake_a) v(wake_b) v(xcore.ina) v(xcore.inb) v(xcore.ck)
.control
set num_threads=1
set fb = "$&fin"
let halfv = supply / 2
set half = "$&halfv"
let openv = supply * 0.9
set open = "$&openv"

* source amplitude for vin_mv peak at the addressed tank node from the ac gain. a 100 mV
* swing leaves the rectifiers and clamp nearly linear, and the amplitude applied is read back
ac lin 1 $fb $fb
if band = 0
  let amplitude = vin_mv / 1000 / abs(v(tank_a))
else
  let amplitude = vin_mv / 1000 / abs(v(tank_b))
end
set av = "$&amplitude"
destroy all
alterparam amp=$av
reset

* on to 0.15 us after the other test's decision, or to a wrong wake
let tend = tother + 0.15u
set te = "$&tend"
if band = 0
  stop when v(wake_b) gt $half
else
  stop when v(wake_a) gt $half
end
tran 0.2n $te 0 10n

* held difference as INA minus INB and common mode, once the rising clock has opened the switch
meas tran t_open when v(xcore.ck)=$open rise=2
let diff = v(xcore.ina) - v(xcore.inb)
let common = (v(xcore.ina) + v(xcore.inb)) / 2
meas tran held find diff at=t_open
meas tran held_common find common at=t_open
let held_diff_mv = held * 1000
let held_cm_mv = held_common * 1000
print held_diff_mv held_cm_mv

* ripple on the closed switch over the last 0.1 us before it opens
let ripple_from = t_open - 0.1u
set rf0 = "$&ripple_from"
set rf1 = "$&t_open"
meas tran ripple_max max diff from=$rf0 to=$rf1
meas tran ripple_min min diff from=$rf0 to=$rf1
let ripple_max_mv = ripple_max * 1000
let ripple_min_mv = ripple_min * 1000
print ripple_min_mv ripple_max_mv

* the addressed node's amplitude over the burst's last 0.2 us before the decision
let amp_from = tother - 0.2u
set af = "$&amp_from"
set at = "$&tother"
if band = 0
  meas tran node_pp pp v(tank_a) from=$af to=$at
else
  meas tran node_pp pp v(tank_b) from=$af to=$at
end
let vin_applied_mv = node_pp * 500
print vin_applied_mv

* a wake of the other band is wrong; none is printed when the burst missed its amplitude
if band = 0
  meas tran other_max max v(wake_b)
else
  meas tran other_max max v(wake_a)
end
let wrong_wake = other_max gt supply / 2
let ratio = vin_applied_mv / vin_mv
if ratio gt 0.98 and ratio lt 1.02
  print wrong_wake
end
.endc
.end
