OLOWUR power bench: 10 kHz clock, RXEN high, TEST low, no RF
.include receiver.spice
.include ../build/synth/leakage.spice

* trapezoidal integration rings on the ideal supply's current and spoils the average
.options method=gear reltol=1e-4

.param tclk=100u
.csparam supply={vdd}
.csparam logic_leakage_nw={logic_leakage_nw}

* both tank nodes rest on the bench's quiet antenna, 50 ohm to VSS
rtank_a tank_a 0 50
rtank_b tank_b 0 50
cdec dec 0 5f
cdphase dphase 0 5f

.control
set num_threads=1
save i(vdd)
tran 100n 602u 0 500n
meas tran supply_current avg i(vdd) from=202u to=602u
let analog_nw = -supply_current * supply * 1e9
let total_nw = analog_nw + logic_leakage_nw
print analog_nw logic_leakage_nw total_nw
.endc
.end
