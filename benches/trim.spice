trim: sequencer search in d_cosim around the mux, comparator, divider, code select and wake latches

.param vcm=0.1

* klu, because the drawn comparator's coupling capacitors fill the matrix (14% less CPU,
* the same figures in a run of sign-off 477bcd1's ss_cold sample 1 folder)
.options klu

vsupply vdd 0 {vdd}

* blocks as wired in the core, rectifiers left out
xmux rect_a rect_b force_a force_b test ck ina inb vdd 0 input_mux
xcomparator ina inb ck rxs da0 da1 da2 da3 da4 db0 db1 db2 db3 db4 outa outb dec vdd 0 comparator
xdivider clk rxen test ck phase dphase enable rxs ckseq vdd 0 phase_divider
xselect phase test s0 s1 s2 s3 s4 ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4
+ da0 da1 da2 da3 da4 db0 db1 db2 db3 db4 vdd 0 code_select
xwake ck phase enable rxen outa outb wake_a wake_b vdd 0 wake_latch

* trim sequencer in Icarus; ivlng lists vector bits MSB first
asequencer [ckseq_logic test_logic dec_logic dphase_logic]
+ [s4_logic s3_logic s2_logic s1_logic s0_logic trim_logic] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/olowur_trim_cosim.vvp"]

* one threshold at half supply, so a slow edge never reads as x and
* clocks the sequencer twice
asample [ckseq test dec dphase] [ckseq_logic test_logic dec_logic dphase_logic] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.3n fall_delay=0.3n

* hd cell outputs: about 1 ns edges and a few kohm of drive
adrive [s4_logic s3_logic s2_logic s1_logic s0_logic trim_logic]
+ [s4_cell s3_cell s2_cell s1_cell s0_cell trim_cell] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
rs0 s0_cell s0 4k
rs1 s1_cell s1 4k
rs2 s2_cell s2 4k
rs3 s3_cell s3 4k
rs4 s4_cell s4 4k
rtrim trim_cell trim_out 4k

* sequencer pin loads: liberty pin capacitance of the mapped netlist plus wire
cckseq ckseq 0 35f
ctest_pin test 0 55f
cdec_pin dec 0 25f
cdphase_pin dphase 0 10f
ctrim_out trim_out 0 50f

* wake outputs drive the macro pins
cwake_a wake_a 0 20f
cwake_b wake_b 0 20f

* clock at 100 kHz, rising at 5 us + n 10 us
vclock clock_source 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
rclock clock_source clk 2k

* tester pins, stepped by alter between decisions; the rc sets ns edges
vrxen rxen_source 0 dc 0
rrxen rxen_source rxen 5k
crxen rxen 0 0.4p
vtest test_source 0 dc 0
rtest test_source test 5k
ctest test 0 0.4p

* forced inputs through the tester's source impedance
vforce_a force_a_source 0 dc {vcm}
rforce_a force_a_source force_a 1k
cforce_a force_a 0 1p
vforce_b force_b_source 0 dc {vcm}
rforce_b force_b_source force_b 1k
cforce_b force_b 0 1p

* rectifier outputs as a source behind 100 kohm and 1 pf of storage
vrect_a rect_a_source 0 dc {vcm}
rrect_a rect_a_source rect_a 100k
crect_a rect_a 0 1p
vrect_b rect_b_source 0 dc {vcm}
rrect_b rect_b_source rect_b 100k
crect_b rect_b 0 1p

* code pins
vca0 ca0_source 0 dc 0
vca1 ca1_source 0 dc 0
vca2 ca2_source 0 dc 0
vca3 ca3_source 0 dc 0
vca4 ca4_source 0 dc 0
vcb0 cb0_source 0 dc 0
vcb1 cb1_source 0 dc 0
vcb2 cb2_source 0 dc 0
vcb3 cb3_source 0 dc 0
vcb4 cb4_source 0 dc 0
rca0 ca0_source ca0 10k
rca1 ca1_source ca1 10k
rca2 ca2_source ca2 10k
rca3 ca3_source ca3 10k
rca4 ca4_source ca4 10k
rcb0 cb0_source cb0 10k
rcb1 cb1_source cb1 10k
rcb2 cb2_source cb2 10k
rcb3 cb3_source cb3 10k
rcb4 cb4_source cb4 10k

.control
set num_threads=1
save v(dec) v(wake_a) v(wake_b) v(trim_out)

let supply = @vsupply[dc]
let common = @vrect_a[dc]
let wanted = 8
let read_ok = 1
let dec_ok = 1
let wake_ok = 1

* test rises before an a decision in even samples, before a b decision in odd ones
let a_first = 1
if $?seed
  let a_first = 1 - ($seed - 2 * floor($seed / 2))
end

* lead-in: codes at 31 and the rectifier side 50 mV toward b, so the one
* enabled decision before test in odd samples sets no wake
foreach pin vca0 vca1 vca2 vca3 vca4 vcb0 vcb1 vcb2 vcb3 vcb4
  alter $pin dc = $&supply
end
let force_high = common + wanted * 1m
let force_low = common - wanted * 1m
alter vforce_a dc = $&force_high
alter vforce_b dc = $&force_low
let level_a = common - 25m
let level_b = common + 25m
alter vrect_a dc = $&level_a
alter vrect_b dc = $&level_b

* one transient for the whole run, paused by stop and moved on by alter,
* because ivlng can not start Icarus again for a second analysis or a reset

* rxen rises 1 us into the high half of the edge at 15 us, so the decision
* at 25 us is an a test and the one at 35 us a b test
stop when time gt 16u
tran 0.2u 1.04m
delete all
alter vrxen dc = $&supply

* test rises 1 us after rxen when clock 1 is an a decision (25 us), and
* in the high half of the a decision at 25 us when it is a b decision (35 us)
let test_rise = a_first ? 17u : 26u
let clock_1 = a_first ? 25u : 35u
stop when time gt $&test_rise
resume
delete all
alter vtest dc = $&supply
alter vrect_a dc = $&common
alter vrect_b dc = $&common

* reverse the forced difference in the high half of clock 10
let reverse = clock_1 + 91u
stop when time gt $&reverse
resume
delete all
alter vforce_a dc = $&force_low
alter vforce_b dc = $&force_high

* read trim_out on the rising edges of clocks 21 to 30
let code_a = 0
let code_b = 0
let bit = 0
while bit lt 10
  let edge = clock_1 + (20 + bit) * 10u
  stop when time gt $&edge
  resume
  delete all
  let level = v(trim_out)[length(time) - 1]
  let value = level gt supply / 2
  if level gt 0.25 * supply & level lt 0.75 * supply
    let read_ok = 0
  end
  if bit lt 5
    let code_a = 2 * code_a + value
  else
    let code_b = 2 * code_b + value
  end
  let bit = bit + 1
end

* lower test after clock 30 and write the read codes to the pins
let test_fall = clock_1 + 291u
stop when time gt $&test_fall
resume
delete all
alter vtest dc = 0
alter vforce_a dc = $&common
alter vforce_b dc = $&common
let bit = 0
foreach pin vca0 vca1 vca2 vca3 vca4
  let level = supply * (floor(code_a / 2 ^ bit) - 2 * floor(code_a / 2 ^ (bit + 1)))
  alter $pin dc = $&level
  let bit = bit + 1
end
let bit = 0
foreach pin vcb0 vcb1 vcb2 vcb3 vcb4
  let level = supply * (floor(code_b / 2 ^ bit) - 2 * floor(code_b / 2 ^ (bit + 1)))
  alter $pin dc = $&level
  let bit = bit + 1
end

* wakes set from test rising to four periods after it falls; a latch
* already set before test can not be judged
let wakes_end = test_fall + 40u
stop when time gt $&wakes_end
resume
delete all
let before = time lt test_rise
let lead_wakes = (vecmax(v(wake_a) * before) gt supply / 2) + (vecmax(v(wake_b) * before) gt supply / 2)
let test_wakes = (vecmax(v(wake_a)) gt supply / 2) + (vecmax(v(wake_b)) gt supply / 2)
alter vrxen dc = 0

* every later stop falls 1 us after a rising edge, or 3 us where rxen has been
* low for 2 us; that pulse clears the latches and restarts the divider, so the
* next decision is an a test. before the dec searches rxen stays low for a whole
* period, because after a 2 us pulse there the first a search of one sample
* (ss_cold, sample 21) settled on the wrong threshold
let now = wakes_end + 10u
stop when time gt $&now
resume
delete all
alter vrxen dc = $&supply

* four searches on dec, one decision each in turn: a at code 0, b at code 0,
* a at the read code, b at the read code; rxen stays high, so a and b alternate
* and each bank's pins change while that bank is off
* offset windows sit 8 mV about the wanted threshold less 1 mV a code (the
* code step at ss_cold), threshold windows 4 mV about the wanted one, so each
* search ends within 0.016 mV. the threshold searches start a step late, so
* the read codes are left on the pins for the wake trials
let centre = 2 * wanted * 1m
let expected_a = centre - code_a * 1m
let expected_b = centre - code_b * 1m
let lower = vector(4)
let upper = vector(4)
let lower[0] = expected_a - 8m
let upper[0] = expected_a + 8m
let lower[1] = expected_b - 8m
let upper[1] = expected_b + 8m
let lower[2] = centre - 4m
let upper[2] = centre + 4m
let lower[3] = centre - 4m
let upper[3] = centre + 4m
let steps = vector(4)
let steps[0] = 10
let steps[1] = 10
let steps[2] = 9
let steps[3] = 9
let low = lower
let high = upper
let step = 0
while step lt 10
  let search = 0
  while search lt 4
    if step ge 10 - steps[search]
      let trial = (low[search] + high[search]) / 2
      let code = search lt 2 ? 0 : (search = 2 ? code_a : code_b)
      let a_test = search = 0 | search = 2
      let bit = 0
      if a_test
        foreach pin vca0 vca1 vca2 vca3 vca4
          let level = supply * (floor(code / 2 ^ bit) - 2 * floor(code / 2 ^ (bit + 1)))
          alter $pin dc = $&level
          let bit = bit + 1
        end
        let level_a = common + trial / 2
        let level_b = common - trial / 2
      else
        foreach pin vcb0 vcb1 vcb2 vcb3 vcb4
          let level = supply * (floor(code / 2 ^ bit) - 2 * floor(code / 2 ^ (bit + 1)))
          alter $pin dc = $&level
          let bit = bit + 1
        end
        let level_a = common - trial / 2
        let level_b = common + trial / 2
      end
      alter vrect_a dc = $&level_a
      alter vrect_b dc = $&level_b
      let now = now + 10u
      stop when time gt $&now
      resume
      delete all
      let a_won = v(dec)[length(time) - 1] gt supply / 2
      if a_won = a_test
        let high[search] = trial
      else
        let low[search] = trial
      end
    end
    let search = search + 1
  end
  let step = step + 1
end

* a search pinned at either end of its window never crossed
let offset_ok = 1
let search = 0
while search lt 4
  if low[search] lt lower[search] + 0.1m | high[search] gt upper[search] - 0.1m
    if search lt 2
      let offset_ok = 0
    else
      let dec_ok = 0
    end
  end
  let search = search + 1
end
let offset_a = (low[0] + high[0]) / 2
let offset_b = (low[1] + high[1]) / 2
let threshold_a = (low[2] + high[2]) / 2
let threshold_b = (low[3] + high[3]) / 2

* the same thresholds on the wake latches, each trial after a 2 us clear by
* rxen; in the b trial the a decision before it sits 20 mV below its threshold
let low = vector(2) * 0
let high = vector(2) * 0
let low[0] = threshold_a - 4m
let high[0] = threshold_a + 4m
let low[1] = threshold_b - 4m
let high[1] = threshold_b + 4m
let lose_a = common + (threshold_a - 20m) / 2
let lose_b = common - (threshold_a - 20m) / 2
let step = 0
while step lt 9
  let trial = (low[0] + high[0]) / 2
  let level_a = common + trial / 2
  let level_b = common - trial / 2
  alter vrxen dc = 0
  let rise = now + 2u
  stop when time gt $&rise
  resume
  delete all
  alter vrxen dc = $&supply
  alter vrect_a dc = $&level_a
  alter vrect_b dc = $&level_b
  let now = now + 10u
  stop when time gt $&now
  resume
  delete all
  if v(wake_a)[length(time) - 1] gt supply / 2
    let high[0] = trial
  else
    let low[0] = trial
  end

  let trial = (low[1] + high[1]) / 2
  let level_a = common - trial / 2
  let level_b = common + trial / 2
  alter vrxen dc = 0
  let rise = now + 2u
  stop when time gt $&rise
  resume
  delete all
  alter vrxen dc = $&supply
  alter vrect_a dc = $&lose_a
  alter vrect_b dc = $&lose_b
  let now = now + 10u
  stop when time gt $&now
  resume
  delete all
  if v(wake_a)[length(time) - 1] gt supply / 2
    let wake_ok = 0
  end
  alter vrect_a dc = $&level_a
  alter vrect_b dc = $&level_b
  let now = now + 10u
  stop when time gt $&now
  resume
  delete all
  if v(wake_b)[length(time) - 1] gt supply / 2
    let high[1] = trial
  else
    let low[1] = trial
  end
  let step = step + 1
end
alter vrxen dc = 0
if low[0] lt threshold_a - 3.9m | high[0] gt threshold_a + 3.9m
  let wake_ok = 0
end
if low[1] lt threshold_b - 3.9m | high[1] gt threshold_b + 3.9m
  let wake_ok = 0
end
let wake_threshold_a = (low[0] + high[0]) / 2
let wake_threshold_b = (low[1] + high[1]) / 2

* run out the transient, so the co-simulation ends with it
resume

* figures in mV
echo a_first = $&a_first
if lead_wakes = 0
  echo test_wakes = $&test_wakes
else
  echo lead_wakes = $&lead_wakes
end
if read_ok
  echo code_a = $&code_a
  echo code_b = $&code_b
end
if offset_ok
  let offset_a_mv = offset_a / 1m
  let offset_b_mv = offset_b / 1m
  echo offset_a_mv = $&offset_a_mv
  echo offset_b_mv = $&offset_b_mv
end
if read_ok & dec_ok
  let threshold_a_mv = threshold_a / 1m
  let threshold_b_mv = threshold_b / 1m
  let error_a_mv = abs(threshold_a_mv - 2 * wanted)
  let error_b_mv = abs(threshold_b_mv - 2 * wanted)
  echo threshold_a_mv = $&threshold_a_mv
  echo threshold_b_mv = $&threshold_b_mv
  echo error_a_mv = $&error_a_mv
  echo error_b_mv = $&error_b_mv
end
if read_ok & dec_ok & wake_ok
  let wake_threshold_a_mv = wake_threshold_a / 1m
  let wake_threshold_b_mv = wake_threshold_b / 1m
  let wake_error_a_mv = abs(wake_threshold_a_mv - 2 * wanted)
  let wake_error_b_mv = abs(wake_threshold_b_mv - 2 * wanted)
  echo wake_threshold_a_mv = $&wake_threshold_a_mv
  echo wake_threshold_b_mv = $&wake_threshold_b_mv
  echo wake_error_a_mv = $&wake_error_a_mv
  echo wake_error_b_mv = $&wake_error_b_mv
end
.endc

.end
