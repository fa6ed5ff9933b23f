comparator resolve bench
.include comparator_fixture.spice

.control
set num_threads=1
option noinit
save v(ck) v(outa) v(outb) v(dec) v(ina) v(inb) v(vdd) i(vsupply) i(vcode) v(switch_a) i(vsense_a)

* supply level and reset leakage
op
set supply = $&v(vdd)
let reset_current = i(vsupply)
set leakage = $&reset_current
destroy all
setplot const
let half = $supply/2
let limit = 0.128
let valid = 1

* threshold searches, period 1 us, the decision at 1.5 us is read
let count = 0
foreach test code_a=0 code_a=1 code_a=8 code_a=15 code_a=16 code_a=30 code_a=31 code_b=8 code_b=31
  alterparam code_a=0
  alterparam code_b=0
  alterparam $test
  let low = -limit
  let high = limit
  let step = 0
  while step < 12
    let middle = (low + high)/2
    alterparam vdiff=$&middle
    reset
    tran 2n 1.99u
    let last = v(dec)[length(v(dec))-1]
    set decision = $&last
    destroy all
    setplot const
    if $decision > half
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  if low <= -limit or high >= limit
    let valid = 0
    echo "note: no threshold within the search range for $test"
  end
  set index = $&count
  let threshold_$index = (low + high)/2
  let count = count + 1
end

* a test at code 31, 1 mV beyond its threshold
alterparam code_a=31
alterparam code_b=0
let overdrive = threshold_6 + 0.001
alterparam vdiff=$&overdrive
reset
tran 2n 2.49u
meas tran peak_a max v(outa) from=1.5u to=2u
let late_a = v(dec)[length(v(dec))-1]
let rest_a = v(outa)[length(v(outa))-1]
set peak = $&peak_a
set late = $&late_a
set rest = $&rest_a
* a test with no flag in the 500 ns high half takes the whole half as its delay
let delay_a = 500e-9
let kick_flag_a = 0
let kick_end_a = 0
let hold_gain_a = 0
if $peak > half
  meas tran edge_to_flag_a trig v(ck) val=$&half td=1.4u rise=1 targ v(outa) val=$&half td=1.4u rise=1
  let delay_a = edge_to_flag_a
  let difference = v(ina) - v(inb)
  meas tran held_a find difference at=1.49u
  meas tran flagged_a find difference when v(outa)=$&half td=1.4u rise=1
  meas tran ended_a find difference at=1.99u
  let kick_flag_a = flagged_a - held_a
  let kick_end_a = ended_a - held_a
  let hold_gain_a = flagged_a/held_a
end
set delay = $&delay_a
set kick_flag = $&kick_flag_a
set kick_end = $&kick_end_a
set hold_gain = $&hold_gain_a
destroy all
setplot const
let held = 1
if $peak <= half
  let valid = 0
  echo "note: no a flag in the high half"
end
if $late < 0.9*$supply or $rest > 0.1*$supply
  let held = 0
end
let delay_a_ns = $delay*1e9
let kick_flag_a_uv = $kick_flag*1e6
let kick_end_a_uv = $kick_end*1e6
let hold_gain_a = $hold_gain

* b test at code 31, 1 mV beyond its threshold
alterparam code_a=0
alterparam code_b=31
let overdrive = threshold_8 - 0.001
alterparam vdiff=$&overdrive
reset
tran 2n 2.49u
meas tran peak_b max v(outb) from=1.5u to=2u
let late_b = v(dec)[length(v(dec))-1]
let rest_b = v(outb)[length(v(outb))-1]
set peak = $&peak_b
set late = $&late_b
set rest = $&rest_b
let delay_b = 500e-9
let kick_flag_b = 0
let kick_end_b = 0
let hold_gain_b = 0
if $peak > half
  meas tran edge_to_flag_b trig v(ck) val=$&half td=1.4u rise=1 targ v(outb) val=$&half td=1.4u rise=1
  let delay_b = edge_to_flag_b
  let difference = v(ina) - v(inb)
  meas tran held_b find difference at=1.49u
  meas tran flagged_b find difference when v(outb)=$&half td=1.4u rise=1
  meas tran ended_b find difference at=1.99u
  let kick_flag_b = flagged_b - held_b
  let kick_end_b = ended_b - held_b
  let hold_gain_b = flagged_b/held_b
end
set delay = $&delay_b
set kick_flag = $&kick_flag_b
set kick_end = $&kick_end_b
set hold_gain = $&hold_gain_b
destroy all
setplot const
if $peak <= half
  let valid = 0
  echo "note: no b flag in the high half"
end
if $late > 0.1*$supply or $rest > 0.1*$supply
  let held = 0
end
let delay_b_ns = $delay*1e9
let kick_flag_b_uv = $kick_flag*1e6
let kick_end_b_uv = $kick_end*1e6
let hold_gain_b = $hold_gain

* idle a test at code 8, equal inputs
alterparam code_a=8
alterparam code_b=0
alterparam vdiff=0
reset
tran 2n 2.49u
meas tran core_charge integ i(vsupply) from=1.45u to=2.45u
meas tran code_charge integ i(vcode) from=1.45u to=2.45u
meas tran a_before find v(ina) at=1.49u
meas tran b_before find v(inb) at=1.49u
meas tran a_after find v(ina) at=1.99u
meas tran b_after find v(inb) at=1.99u
let charge = core_charge + code_charge
let kick = (a_after - b_after) - (a_before - b_before)
let common = (a_after + b_after - a_before - b_before)/2
set charge = $&charge
set kick = $&kick
set common = $&common
destroy all
setplot const

* kickback and switch charge into a rectifier-like source, 1 gohm behind the
* storage; eight a tests at code 8 with equal inputs, so one side wins every time
alterparam code_a=8
alterparam code_b=0
alterparam vdiff=0
alterparam rsource=1g
reset
tran 2n 8.49u
meas tran a_start find v(ina) at=0.49u
meas tran b_start find v(inb) at=0.49u
meas tran a_end find v(ina) at=8.49u
meas tran b_end find v(inb) at=8.49u
let drift = (a_end - b_end - a_start + b_start)/8
let drift_common = (a_end + b_end - a_start - b_start)/16
set drift = $&drift
set drift_common = $&drift_common
destroy all
setplot const

* capacitance that the rectifier sees through the closed switch, ck low
alterparam code_a=0
alterparam rsource=2k
reset
ac lin 1 1k 1k
let input_admittance = i(vsense_a)/v(switch_a)
let load = abs(imag(input_admittance))/6.2832e3
set load = $&load
destroy all
setplot const

* figures
let thr_a_mv = threshold_2*1e3
let thr_b_mv = threshold_7*1e3
let thr_a31_mv = threshold_6*1e3
let thr_b31_mv = threshold_8*1e3
let step_1_mv = (threshold_1 - threshold_0)*1e3
let step_16_mv = (threshold_4 - threshold_3)*1e3
let step_31_mv = (threshold_6 - threshold_5)*1e3
let charge_fc = -$charge*1e15
let kick_uv = abs($kick)*1e6
let kick_common_mv = $common*1e3
let reset_leak_pa = -$leakage*1e12
let dec_held = held
if delay_a_ns > delay_b_ns
  let delay_ns = delay_a_ns
else
  let delay_ns = delay_b_ns
end
print delay_ns delay_a_ns delay_b_ns
if valid > 0
  print kick_flag_a_uv kick_end_a_uv kick_flag_b_uv kick_end_b_uv hold_gain_a hold_gain_b
  print thr_a_mv thr_b_mv thr_a31_mv thr_b31_mv step_1_mv step_16_mv step_31_mv
end
let kick_diff_mv = abs($drift)*1e3
let kick_drift_common_mv = $drift_common*1e3
let input_cap_ff = $load*1e15
print charge_fc kick_uv kick_common_mv reset_leak_pa dec_held
print kick_diff_mv kick_drift_common_mv input_cap_ff
.endc
.end
