* thresholds of both tests against code and input common mode for the model, by bisection
* on the held difference in the resolve bench's fixture
.include comparator_fixture.spice

.control
set num_threads=1
option noinit
op
set supply = $&v(vdd)
destroy all
setplot const

* rms noise that the mux and hold capacitors add at the held inputs, ck low, 1 Hz to 1 GHz;
* .noise refuses klu, so the fixture's solver is swapped for this analysis
option sparse
noise v(ina,inb) vina dec 10 1 1g
let comparator_noise_uv = onoise_total*1e6
print comparator_noise_uv
destroy all
setplot const
option klu
let half = $supply/2
let limit = 0.064
save v(dec)

* code 0 and each test at code 31, at each common mode
let count = 0
foreach level 0 0.2 0.45
  alterparam vcm=$level
  foreach test code_a=0 code_a=31 code_b=31
    alterparam code_a=0
    alterparam code_b=0
    alterparam $test
    let low = -limit
    let high = limit
    let step = 0
    while step < 10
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
      echo "error: no threshold within the search range at vcm $level, $test"
      quit 1
    end
    set index = $&count
    let threshold_$index = (low + high)/2*1e3
    let count = count + 1
  end
end

let thr_a0_0_mv = threshold_0
let thr_a31_0_mv = threshold_1
let thr_b31_0_mv = threshold_2
let thr_a0_200_mv = threshold_3
let thr_a31_200_mv = threshold_4
let thr_b31_200_mv = threshold_5
let thr_a0_450_mv = threshold_6
let thr_a31_450_mv = threshold_7
let thr_b31_450_mv = threshold_8
print thr_a0_0_mv thr_a31_0_mv thr_b31_0_mv thr_a0_200_mv thr_a31_200_mv thr_b31_200_mv thr_a0_450_mv thr_a31_450_mv thr_b31_450_mv
.endc
.end
