blocks: phase divider, code select, input mux and wake latch together

.param vdd=1.8

vsupply vdd 0 {vdd}
* pin levels have their own source, so vsupply feeds the blocks alone
vpins pins 0 {vdd}

* blocks as wired in the core
xdivider clk rxen test ck phase dphase enable rxs ckseq vdd 0 phase_divider
xselect phase test s0 s1 s2 s3 s4 ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4
+ da0 da1 da2 da3 da4 db0 db1 db2 db3 db4 vdd 0 code_select
xmux rect_a rect_b force_a force_b test ck ina inb vdd 0 input_mux
xwake ck phase enable rxen outa outb wake_a wake_b vdd 0 wake_latch

* comparator and sequencer pins
cck ck 0 40f
crxs rxs 0 3f
cina ina 0 100f
cinb inb 0 100f
cckseq ckseq 0 35f
cdphase dphase 0 5f
cwake_a wake_a 0 5f
cwake_b wake_b 0 5f

* dac units
cda0 da0 0 0.625f
cda1 da1 0 1.25f
cda2 da2 0 2.5f
cda3 da3 0 5f
cda4 da4 0 10f
cdb0 db0 0 0.625f
cdb1 db1 0 1.25f
cdb2 db2 0 2.5f
cdb3 db3 0 5f
cdb4 db4 0 10f

* wire between blocks
cphase phase 0 2f
cenable enable 0 1f

* clock at 100 kHz to 180 us, then 10 kHz for five periods, then stopped low
vclock clock_source 0 pwl(
+ 0u 0 5u 0 5.002u {vdd} 10u {vdd} 10.002u 0 15u 0 15.002u {vdd} 20u {vdd}
+ 20.002u 0 25u 0 25.002u {vdd} 30u {vdd} 30.002u 0 35u 0 35.002u {vdd} 40u {vdd}
+ 40.002u 0 45u 0 45.002u {vdd} 50u {vdd} 50.002u 0 55u 0 55.002u {vdd} 60u {vdd}
+ 60.002u 0 65u 0 65.002u {vdd} 70u {vdd} 70.002u 0 75u 0 75.002u {vdd} 80u {vdd}
+ 80.002u 0 85u 0 85.002u {vdd} 90u {vdd} 90.002u 0 95u 0 95.002u {vdd} 100u {vdd}
+ 100.002u 0 105u 0 105.002u {vdd} 110u {vdd} 110.002u 0 115u 0 115.002u {vdd} 120u {vdd}
+ 120.002u 0 125u 0 125.002u {vdd} 130u {vdd} 130.002u 0 135u 0 135.002u {vdd} 140u {vdd}
+ 140.002u 0 145u 0 145.002u {vdd} 150u {vdd} 150.002u 0 155u 0 155.002u {vdd} 160u {vdd}
+ 160.002u 0 165u 0 165.002u {vdd} 170u {vdd} 170.002u 0 175u 0 175.002u {vdd} 180u {vdd}
+ 180.002u 0 230u 0 230.002u {vdd} 280u {vdd} 280.002u 0 330u 0 330.002u {vdd} 380u {vdd}
+ 380.002u 0 430u 0 430.002u {vdd} 480u {vdd} 480.002u 0 530u 0 530.002u {vdd} 580u {vdd}
+ 580.002u 0 630u 0 630.002u {vdd} 680u {vdd} 680.002u 0)
rclock clock_source clk 2k

* second divider on its own supply, clocked with 20 ns edges through 10k, for double toggles
vsupply_slow vdd_slow 0 {vdd}
xslow clk_slow rxen test ck_slow phase_slow dphase_slow enable_slow rxs_slow ckseq_slow vdd_slow 0 phase_divider
cck_slow ck_slow 0 40f
cphase_slow phase_slow 0 10f
cdphase_slow dphase_slow 0 5f
cenable_slow enable_slow 0 2f
crxs_slow rxs_slow 0 3f
cckseq_slow ckseq_slow 0 35f
vclock_slow clock_slow_source 0 pwl(
+ 0u 0 5u 0 5.02u {vdd} 10u {vdd} 10.02u 0 15u 0 15.02u {vdd} 20u {vdd} 20.02u 0 25u 0 25.02u {vdd}
+ 30u {vdd} 30.02u 0 35u 0 35.02u {vdd} 40u {vdd} 40.02u 0 45u 0 45.02u {vdd} 50u {vdd} 50.02u 0 55u
+ 0 55.02u {vdd} 60u {vdd} 60.02u 0 65u 0 65.02u {vdd} 70u {vdd} 70.02u 0 75u 0 75.02u {vdd} 80u
+ {vdd} 80.02u 0 85u 0 85.02u {vdd} 90u {vdd} 90.02u 0 95u 0 95.02u {vdd} 100u {vdd} 100.02u 0 105u
+ 0 105.02u {vdd} 110u {vdd} 110.02u 0 115u 0 115.02u {vdd} 120u {vdd} 120.02u 0 125u 0 125.02u
+ {vdd} 130u {vdd} 130.02u 0 135u 0 135.02u {vdd} 140u {vdd} 140.02u 0 145u 0 145.02u {vdd} 150u
+ {vdd} 150.02u 0 155u 0 155.02u {vdd} 160u {vdd} 160.02u 0 165u 0 165.02u {vdd} 170u {vdd} 170.02u
+ 0 175u 0 175.02u {vdd} 180u {vdd} 180.02u 0)
rclock_slow clock_slow_source clk_slow 10k

* rxen rises 1 us into a high half, then a short low pulse in a high half, then two clears
vrxen rxen_source 0 pwl(0 0 16u 0 16.002u {vdd}
+ 85.5u {vdd} 85.502u 0 86u 0 86.002u {vdd}
+ 132u {vdd} 132.002u 0 136u 0 136.002u {vdd}
+ 172u {vdd} 172.002u 0 176u 0 176.002u {vdd})
rrxen rxen_source rxen 5k

* test rises in the low half of an a period and falls in the middle of a b high half
vtest test_source 0 pwl(0 0 42u 0 42.002u {vdd} 57u {vdd} 57.002u 0)
rtest test_source test 5k

* comparator flags, each falling 10 ns after the clock
voutb outb_source 0 pwl(0 0
+ 16.5u 0 16.501u {vdd} 20.01u {vdd} 20.011u 0
+ 25.1u 0 25.101u {vdd} 30.01u {vdd} 30.011u 0
+ 55.1u 0 55.101u {vdd} 60.01u {vdd} 60.011u 0
+ 65.1u 0 65.101u {vdd} 70.01u {vdd} 70.011u 0
+ 95.1u 0 95.101u {vdd} 100.01u {vdd} 100.011u 0
+ 125.1u 0 125.101u {vdd} 130.01u {vdd} 130.011u 0
+ 136.5u 0 136.501u {vdd} 140.01u {vdd} 140.011u 0
+ 145.1u 0 145.101u {vdd} 150.01u {vdd} 150.011u 0
+ 155.1u 0 155.101u {vdd} 160.01u {vdd} 160.011u 0)
routb outb_source outb 5k
vouta outa_source 0 pwl(0 0
+ 35.1u 0 35.101u {vdd} 40.01u {vdd} 40.011u 0
+ 45.1u 0 45.101u {vdd} 50.01u {vdd} 50.011u 0
+ 75.1u 0 75.101u {vdd} 80.01u {vdd} 80.011u 0
+ 85.7u 0 85.701u {vdd} 90.01u {vdd} 90.011u 0
+ 105.1u 0 105.101u {vdd} 110.01u {vdd} 110.011u 0
+ 115.1u 0 115.101u {vdd} 120.01u {vdd} 120.011u 0
+ 165.1u 0 165.101u {vdd} 170.01u {vdd} 170.011u 0)
routa outa_source outa 5k

* codes: CODE_A 30, CODE_B 15, trial code 21, then both codes 8 from 490 us
vcode_step code_step 0 pwl(0 {vdd} 490u {vdd} 490.002u 0)
rca0 ca0 0 10k
rca1 ca1 code_step 10k
rca2 ca2 code_step 10k
rca3 ca3 pins 10k
rca4 ca4 code_step 10k
rcb0 cb0 code_step 10k
rcb1 cb1 code_step 10k
rcb2 cb2 code_step 10k
rcb3 cb3 pins 10k
rcb4 cb4 0 10k
rs0 s0 pins 10k
rs1 s1 0 10k
rs2 s2 pins 10k
rs3 s3 0 10k
rs4 s4 pins 10k

* rectifier outputs: source through 100k onto 1 pF storage, with an ammeter into the mux
vrect_a rect_a_source 0 pwl(0 0.2 61u 0.2 61.1u 0.4 67u 0.4 67.1u 0.1 180u 0.1 180.1u 0.45)
rrect_a rect_a_source rect_a_store 100k
crect_a rect_a_store 0 1p
vprobe_a rect_a_store rect_a 0
vrect_b rect_b_source 0 pwl(0 0.2 61u 0.2 61.1u 0.1 67u 0.1 67.1u 0.4 180u 0.4 180.1u 0.45)
rrect_b rect_b_source rect_b_store 100k
crect_b rect_b_store 0 1p
vprobe_b rect_b_store rect_b 0

* force pins, grounded once the test section is over
vforce_a force_a_source 0 pwl(0 0.3 180u 0.3 180.1u 0)
rforce_a force_a_source force_a 10k
vforce_b force_b_source 0 pwl(0 0.1 180u 0.1 180.1u 0)
rforce_b force_b_source force_b 10k

* gear: trapezoidal steps through the flop edges at ff_hot settled into a wrong state, and rang on the supply current
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(ck) v(phase) v(dphase) v(enable) v(ckseq) v(wake_a) v(wake_b)
+ v(ina) v(inb) v(rect_a) v(rect_b)
+ v(da0) v(da1) v(da2) v(da3) v(da4) v(db0) v(db1) v(db2) v(db3) v(db4)
+ v(xwake.set_a) v(xwake.set_b) i(vsupply) i(vprobe_a) i(vprobe_b)
+ v(rxs) v(phase_slow) v(dphase_slow) v(enable_slow) v(rxs_slow) v(ckseq_slow)
tran 10n 800u 0 500n

let supply = v(vdd)[0]
let half = supply/2
set half_level = "$&half"

* phase and enable must move only once ck is low
meas tran ck_fall_30 when v(ck)=$half_level fall=1 from=29.9u to=30.1u
meas tran phase_move_30 when v(phase)=$half_level fall=1 from=29.9u to=30.1u
meas tran ck_fall_60 when v(ck)=$half_level fall=1 from=59.9u to=60.1u
meas tran enable_rise_60 when v(enable)=$half_level rise=1 from=59.9u to=60.1u
let phase_margin_ps = (phase_move_30 - ck_fall_30)*1e12
let low_tenth = 0.1*supply
let high_tenth = 0.9*supply
set low_level = "$&low_tenth"
set high_level = "$&high_tenth"

* sequencer clock edges into its 35 fF, 10 to 90 %
meas tran ckseq_rise trig v(ckseq) val=$low_level rise=1 from=44.9u to=45.2u targ v(ckseq) val=$high_level rise=1 from=44.9u to=45.2u
meas tran ckseq_fall trig v(ckseq) val=$high_level fall=1 from=49.9u to=50.2u targ v(ckseq) val=$low_level fall=1 from=49.9u to=50.2u
let ckseq_rise_ps = ckseq_rise*1e12
let ckseq_fall_ps = ckseq_fall*1e12
let enable_margin_ps = (enable_rise_60 - ck_fall_60)*1e12

* energy over two 10 kHz periods at codes 30 and 15, two more at codes 8, then leakage with the clock stopped
meas tran charge_heavy integ i(vsupply) from=275u to=475u
meas tran charge integ i(vsupply) from=525u to=725u
meas tran current avg i(vsupply) from=740u to=800u
meas tran probe_a avg i(vprobe_a) from=740u to=800u
meas tran probe_b avg i(vprobe_b) from=740u to=800u
let energy_pj = -charge*supply/2*1e12
let energy_heavy_pj = -charge_heavy*supply/2*1e12
let leak_na = -current*1e9
let leak_nw = leak_na*supply
let switching_pj = energy_pj - leak_nw*0.1

* current drawn from each rectifier node, negative when the mux feeds it
let mux_leak_a_pa = probe_a*1e12
let mux_leak_b_pa = probe_b*1e12

* divider edges, counted on both dividers up to 200 us, and any second edge of a signal within 100 ns
let points = length(time)
let n_last = points - 1
let any_crossing = 0*time[1,n_last]
foreach signal phase dphase enable rxs ckseq phase_slow dphase_slow enable_slow rxs_slow ckseq_slow
  let above = v($signal) gt half
  let crossing_$signal = abs(above[1,n_last] - above[0,n_last - 1])
  let any_crossing = any_crossing + crossing_$signal
  let last_$signal = -1
  let edges_$signal = 0
end
let double_toggles = 0

* wake edges over the whole run on the raw time points, the only right ones are wake_a at 115.1 us and wake_b at 155.1 us,
* and the highest set pulse from 1.5 ns after ck falls to 30 ns after each falling clk edge of the 100 kHz part
* the window follows ck, because the clock input's hysteresis delays ck by up to 3 ns at ss_cold
let wake_a = v(wake_a)
let wake_b = v(wake_b)
let set_a = v(xwake.set_a)
let set_b = v(xwake.set_b)
let right_a = 0
let right_b = 0
let wrong_edges = 0
let set_glitch = 0
let ck_late = ck_fall_30 - 30u + 1.5n
let glitch_start = 3n + (ck_late - 3n)*(ck_late gt 3n)
let i = 1
while i < points
  let since_fall = time[i] - 10u*floor(time[i]/10u)
  if time[i] lt 180u & since_fall gt glitch_start & since_fall lt 30n
    let set_glitch = set_glitch + (set_a[i] - set_glitch)*(set_a[i] gt set_glitch)
    let set_glitch = set_glitch + (set_b[i] - set_glitch)*(set_b[i] gt set_glitch)
  end
  if any_crossing[i-1] gt 0 & time[i] lt 200u
    foreach signal phase dphase enable rxs ckseq phase_slow dphase_slow enable_slow rxs_slow ckseq_slow
      let crossed = crossing_$signal
      if crossed[i-1] gt 0
        let double_toggles = double_toggles + ((time[i] - last_$signal) lt 100n)
        let last_$signal = time[i]
        let edges_$signal = edges_$signal + 1
      end
    end
  end
  if wake_a[i] > half & wake_a[i-1] <= half
    if time[i] > 115u & time[i] < 115.5u
      let right_a = right_a + 1
    else
      let wrong_edges = wrong_edges + 1
    end
  end
  if wake_b[i] > half & wake_b[i-1] <= half
    if time[i] > 155u & time[i] < 155.5u
      let right_b = right_b + 1
    else
      let wrong_edges = wrong_edges + 1
    end
  end
  let i = i + 1
end

* carry the raw-point results over to the grid plot
let phase_timing = phase_margin_ps gt 0
let enable_timing = enable_margin_ps gt 0
set supply_level = "$&supply"
set phase_timing = "$&phase_timing"
set enable_timing = "$&enable_timing"
let right_edges = (right_a eq 1) & (right_b eq 1)
set right_edges = "$&right_edges"
echo false_wakes = $&wrong_edges
echo double_toggles = $&double_toggles
let slow_edges_match = (edges_phase eq edges_phase_slow) & (edges_dphase eq edges_dphase_slow) & (edges_enable eq edges_enable_slow) & (edges_rxs eq edges_rxs_slow) & (edges_ckseq eq edges_ckseq_slow)
echo slow_edges_match = $&slow_edges_match
set slow_edges_match = "$&slow_edges_match"
echo ckseq_rise_ps = $&ckseq_rise_ps
echo ckseq_fall_ps = $&ckseq_fall_ps
let set_glitch_mv = set_glitch*1e3
echo set_glitch_mv = $&set_glitch_mv
echo phase_margin_ps = $&phase_margin_ps
echo enable_margin_ps = $&enable_margin_ps
echo energy_pj = $&energy_pj
echo energy_heavy_pj = $&energy_heavy_pj
echo switching_pj = $&switching_pj
echo leak_na = $&leak_na
echo leak_nw = $&leak_nw
echo mux_leak_a_pa = $&mux_leak_a_pa
echo mux_leak_b_pa = $&mux_leak_b_pa

* logic levels on a 10 ns grid
linearize v(ck) v(phase) v(dphase) v(enable) v(ckseq) v(wake_a) v(wake_b) v(ina) v(inb) v(rect_a) v(rect_b)
+ v(phase_slow) v(dphase_slow) v(enable_slow) v(ckseq_slow)
+ v(da0) v(da1) v(da2) v(da3) v(da4) v(db0) v(db1) v(db2) v(db3) v(db4)

* expected levels: first decision after rxen, test in and out, rxen pulse, wakes
compose times_ck values 17u 27u 85.8u
compose levels_ck values 0 1 0
compose times_phase values 18u 22u 32u 42u 52u 87u 92u 102u
compose levels_phase values 0 1 0 1 0 0 1 0
compose times_dphase values 27u 32u 37u 42u 47u 87u 97u
compose levels_dphase values 1 1 0 0 1 0 1
compose times_enable values 27u 43u 58u 62u 85.8u 92u
compose levels_enable values 1 0 0 1 0 1
compose times_ckseq values 27u 47u 52u 58u 67u
compose levels_ckseq values 0 1 0 1 0
compose times_wake_a values 115u 116u 131u 133u 171u 173u
compose levels_wake_a values 0 1 1 0 0 0
compose times_wake_b values 131u 133u 156u 171u 173u
compose levels_wake_b values 0 0 1 1 0
let times_phase_slow = times_phase
let levels_phase_slow = levels_phase
let times_dphase_slow = times_dphase
let levels_dphase_slow = levels_dphase
let times_enable_slow = times_enable
let levels_enable_slow = levels_enable
let times_ckseq_slow = times_ckseq
let levels_ckseq_slow = levels_ckseq
foreach signal ck phase dphase enable ckseq wake_a wake_b phase_slow dphase_slow enable_slow ckseq_slow
  let check_times = times_$signal
  let check_levels = levels_$signal
  let waveform = v($signal)
  let ok_$signal = 1
  let j = 0
  while j < length(check_times)
    let k = check_times[j]/10n
    let ok_$signal = ok_$signal & ((waveform[k] gt $half_level) eq check_levels[j])
    let j = j + 1
  end
end
let phase_ok = ok_ck & ok_phase & $phase_timing
let dphase_ok = ok_dphase
let enable_ok = ok_enable & $enable_timing
let ckseq_ok = ok_ckseq
let slow_ok = ok_phase_slow & ok_dphase_slow & ok_enable_slow & ok_ckseq_slow & $slow_edges_match

* codes: a period, b period, both again in test mode, then back, all at full swing
compose code_times values 24u 34u 44u 54u 64u 74u
compose expect_a values 30 0 21 0 30 0
compose expect_b values 0 15 0 21 0 15
let codes_ok = 1
let j = 0
while j < length(code_times)
  let k = code_times[j]/10n
  let code_a = 0
  let code_b = 0
  let weight = 1
  foreach bit 0 1 2 3 4
    let bit_a = v(da$bit)[k]
    let bit_b = v(db$bit)[k]
    let code_a = code_a + weight*(bit_a gt $half_level)
    let code_b = code_b + weight*(bit_b gt $half_level)
    let codes_ok = codes_ok & ((bit_a lt 0.1*$supply_level) | (bit_a gt 0.9*$supply_level))
    let codes_ok = codes_ok & ((bit_b lt 0.1*$supply_level) | (bit_b gt 0.9*$supply_level))
    let weight = weight*2
  end
  let codes_ok = codes_ok & (code_a eq expect_a[j]) & (code_b eq expect_b[j])
  let j = j + 1
end

* mux: tracking, hold over a 5 us high half while the rectifiers move, force pins in test mode
let ina = v(ina)
let inb = v(inb)
let rect_a = v(rect_a)
let rect_b = v(rect_b)
let track_mv = 1e3*(abs(ina[6490] - rect_a[6490]) + abs(inb[6490] - rect_b[6490]) + abs(ina[7490] - rect_a[7490]))
let force_mv = 1e3*(abs(ina[5490] - 0.3) + abs(inb[5490] - 0.1))
let injection_mv = 1e3*(ina[6520] - ina[6490])
let injection_b_mv = 1e3*(inb[6520] - inb[6490])
let droop_a_uv = 1e6*(ina[6995] - ina[6520])
let droop_b_uv = 1e6*(inb[6995] - inb[6520])
let droop_uv = (abs(droop_a_uv) + abs(droop_b_uv) + abs(abs(droop_a_uv) - abs(droop_b_uv)))/2
let mux_ok = (track_mv lt 1) & (force_mv lt 1) & (droop_uv lt 1000) & (abs(injection_mv) lt 10)

* wakes: own flag sets its own wake, the other never follows, rxen low clears both
let wake_ok = ok_wake_a & ok_wake_b & $right_edges

echo phase_ok = $&phase_ok
echo dphase_ok = $&dphase_ok
echo enable_ok = $&enable_ok
echo ckseq_ok = $&ckseq_ok
echo slow_ok = $&slow_ok
echo codes_ok = $&codes_ok
echo mux_ok = $&mux_ok
echo wake_ok = $&wake_ok
echo track_mv = $&track_mv
echo force_mv = $&force_mv
echo droop_uv = $&droop_uv
echo droop_a_uv = $&droop_a_uv
echo droop_b_uv = $&droop_b_uv
echo injection_mv = $&injection_mv
echo injection_b_mv = $&injection_b_mv
.endc
.end
