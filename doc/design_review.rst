Design review
=============

The plan was read before any design work by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand and
reported the faults that they could show. Each fault below was fixed in the
plan before the circuits were drawn, and no limit was eased. The last column
names the bench and figure that now covers the case. Figures are in the README
with the run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the tank junction floating and rectifier A across both tank
       nodes, a capacitor-coupled bridge rectifies each node against VSS, so a
       915 MHz tone drives rectifier A as hard as rectifier B and WAKE_B never
       sets.
     - serious
     - Tank junction on VSS, floating 50 ohm antenna across TANK_A and TANK_B,
       each rectifier on its own tank node.
     - rectifier ``b_minus_a_10us_mv``; wake_b; common_mode
   * - 2
     - With a PMOS input pair the INB device's node rises first when INA is
       above INB. A bank on the other node favours A, so the first idle A test
       wakes. A NAND latch behind outputs that reset low holds nothing.
     - serious
     - The A bank loads the node that rises when INA is above INB, the B bank
       the other node, and the decision latch is a NOR latch.
     - resolve ``thr_a_mv`` and ``thr_b_mv`` (rows dac_polarity_a and
       dac_polarity_b), ``dec_held``
   * - 3
     - RXEN rising during a high half releases the latch clear while both
       StrongARM outputs are already high: a false wake, which then blocks the
       real band.
     - serious
     - RXEN is sampled on the falling edge for the comparator clock and
       footer, the set pulse also needs ENABLE, and raw RXEN clears the
       latches.
     - wake_a and wake_b raise RXEN 1 us into a high half; ``wrong_wake``;
       common_mode ``wakes``
   * - 4
     - The sequencer samples PHASE on the same falling edge that toggles it,
       so B decisions can be read as A bits.
     - serious
     - DPHASE, the phase registered on the rising edge, is what the
       sequencer samples on the falling edge.
     - trim rows; tests/rtl directed bench in both TEST phases
   * - 5
     - The tester cannot know the phase when TEST rises, so a fixed count
       loses a bit or shifts the TRIM_OUT window.
     - serious
     - Windows counted from the first clock that sees TEST: A in clocks 1 to
       10, B in 11 to 20, shift-out in 21 to 30.
     - trim alternates the TEST phase between samples; directed bench
   * - 6
     - 1 V peak on a tank node pumps a 4-stage output towards 5 V, beyond the
       1.8 V devices.
     - serious
     - RXEN-low shunts on every bridge node, an output clamp, an input
       clamp on each tank node, and stated input limits (1 V peak with RXEN
       high, 2 V with RXEN low).
     - overstress ``max_device_v`` (project row, at most 1.95 V)
   * - 7
     - Calibration runs with RXEN high, so a kept A bit sets WAKE_A, which
       blocks WAKE_B and outlives TEST.
     - minor
     - ENABLE is the sampled RXEN with TEST low; no wake sets in test mode.
     - trim ``test_wakes``
   * - 8
     - Zero-bias lvt diodes at ss, 0 C carry 4 pA at 100 mV against 12 fF of
       their own capacitance, so the rectified difference cannot cross the
       threshold in time.
     - serious
     - Levers recorded in three attempts (longer L, N side at minimum, body
       tied to gate in isolated p-wells); the rows stay pending with their
       best figures.
     - rectifier bench; wake_a and wake_b at every corner
   * - 9
     - A pair small enough for the comparator power line gives 6.9 mV offset
       sigma, and the one-sided DAC then misses 16 mV in about half the runs.
     - serious
     - 16 um2 of gate per input device, 6 nW line for the pair.
     - power; trim ``offset_a_mv`` and ``offset_b_mv``
   * - 10
     - A 2 mV step needs about 0.33% of the regeneration node per unit. MIM
       units would need 2.8 pF per node.
     - serious
     - MOS-gate DAC units, at least 120 fF per node.
     - resolve ``step_1_mv``, ``step_31_mv``, ``charge_fc``; power
   * - 11
     - A 915 MHz run of the whole circuit takes tens of minutes, and every
       corner, sample and fault multiplies it.
     - serious
     - Runs stop at the WAKE edge, RXEN low has its own bench, faults aim at
       short benches, CPU time is recorded.
     - CPU times in the README
   * - 12
     - Kickback charge of each decision, through a mismatched pair, shifts a
       rectifier output, and calibration through the force pins does not see
       it.
     - serious
     - A sampling switch behind the mux opens for the high half, in both
       modes.
     - resolve ``kick_uv``; trim thresholds on the same path

Second review
-------------

Three more cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Both StrongARM outputs rise together towards mid-rail before they
       separate. A set gate that switches below that plateau lets the losing
       output set WAKE, while DEC, from a two-sided latch, ends correct and is
       all that the trim rows measure.
     - serious
     - OUTA and OUTB come from skewed detectors: a flag rises only when its
       node is above about 0.6 VDD and the other node below about 0.4 VDD.
       The trim bench also measures each threshold on WAKE with TEST low.
     - trim ``wake_error_a_mv`` and ``wake_error_b_mv`` (rows trim_wake_a and
       trim_wake_b)
   * - 14
     - If ENABLE is the RXEN sample gated by TEST low, lowering TEST in a high
       half raises ENABLE while the B output is live, and a short RXEN low
       pulse lets the old decision set WAKE again.
     - serious
     - ENABLE is a flip-flop that samples RXEN high and TEST low on the
       falling edge and is cleared at once by RXEN low or TEST high.
     - blocks ``false_wakes`` (row enable_sequences)
   * - 15
     - The rectifier options were to be compared on a bench without their
       comparator load, which hides the charge that the closed sampling switch
       and input gate draw.
     - serious
     - The rectifier bench loads both rectifiers with the input mux and the
       clocked comparator from the first comparison.
     - rectifier bench

Review after the first cut
--------------------------

The first transistor-level cut showed that the rectifier was about ten times
too slow at tt and a hundred times at ss, 0 C, so the rectifier, the
comparator's input and the budgets were revised and reviewed again. Cases 16
to 18 were found by reading the revised plan and by hand calculation, cases 19
to 22 came from the first cut's benches and one-off kit runs of its
rectifier, and case 23 from reading those runs against the comparator's input
range.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - At 110 s of CPU per microsecond of 433 MHz the RF benches alone need
       about 840 CPU-minutes over three corners, against 200.
     - serious
     - RF benches step on a breakpoint grid from the burst on with
       truncation-error control off, wake runs stop once their verdict is
       settled, overstress runs on the blocks that the tank nodes reach, and
       each setting was compared with a tighter run.
     - CPU table in the README; the step comparisons in the design notes
   * - 17
     - A well bias gated by RXEN charges about 0.15 pF from a nW source and is
       still settling when a burst arrives one period after RXEN rises.
     - serious
     - The well bias runs whenever the supply is up and is part of the
       rectifier and overstress benches.
     - the rectifier bench's well voltage at the burst; wake_a and wake_b,
       which raise RXEN one period before the burst
   * - 18
     - If RXEN low shunted only the bridge nodes, each stage would keep its
       voltage, and the first A decision after RXEN rises would set WAKE_A
       again with no signal.
     - serious
     - RXEN low shorts every stage, and the closed sampling switch takes the
       hold capacitors to VSS with the outputs.
     - reenable ``wakes`` (row reenable)
   * - 19
     - A diode conducts only near the peaks, each coupling capacitor must
       charge to its stage's level, and the hold capacitors load the output,
       so the first cut reached 1.6 mV of RECT_A minus RECT_B 10 us into a
       100 mV burst at tt against 16 mV.
     - serious
     - Forward body bias on one isolated p-well per rectifier, diodes wide
       enough that the stack's own output capacitance is three times its load.
     - rectifier bench crossing times; wake_a, wake_b
   * - 20
     - With the well at 0.3 V the junction current raises both idle outputs
       to 0.10 V at tt and 0.21 V at ff, 70 C within 500 us, and a few
       percent of mismatch in that level is an untrimmed offset.
     - serious
     - The well voltage is set so that the idle A-to-B difference stays
       within 1.5 mV sigma over mismatch.
     - rectifier_idle ``idle_diff_mv`` over 30 samples at tt and ff_hot
       (row rectifier_idle_offset)
   * - 21
     - The code-8 threshold fell from 13.0 mV at 0 V common mode to 3.6 mV
       at 0.45 V (ss, 0 C), and the rectifier outputs rise with the signal
       and the well current, so the threshold in use is not the trimmed one.
     - serious
     - The code-8 threshold stays within 20% of 16 mV from 0 to 0.45 V.
     - resolve ``thr_a_mv`` and ``thr_b_mv`` at 0, 0.2 and 0.45 V (rows
       threshold_a and threshold_b)
   * - 22
     - The untrimmed offset was 10.4 mV sigma at ss, 0 C, and sample 26 sat
       at +25 mV, beyond what the one-sided DAC pulls back.
     - serious
     - Offset before trim of 4 mV sigma at ss, 0 C, by the latch's sizing
       against the pair's gain.
     - trim_a, trim_b, trim_wake_a, trim_wake_b
   * - 23
     - Idle outputs at 0.21 V plus the rise under 50 us of equal tones can
       take both comparator inputs above 0.45 V, where the threshold is not
       known.
     - serious
     - The rectifier outputs stay within 0 to 0.45 V under every bench
       condition, or the comparator is shown to decide there.
     - common_mode ``rect_max_mv``; the rectifier bench's highest output
       level; overstress, which shows the outputs at 1 V peak

Review after the biased rectifier
---------------------------------

The landings on the biased rectifier were read again against the plan, with
two one-off runs of a copy of the wake bench that met the burst with a
receiver that had listened. Cases 24 to 29 came from those runs, from reading
the netlists, benches and design notes, and from hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The wake benches started the burst 9 us after RXEN rose, with the
       stack at VSS, its fastest state. A receiver that has listened rests
       with the wells at 0.452 V and both outputs at 0.353 V at ff, 70 C,
       1.5 V, and its 433 MHz crossing moved from 4.0 to 9.7 us.
     - serious
     - The wake benches take the operating point with RXEN high and both
       wakes clear, and start the divider in the phase of their own test.
     - wake_a and wake_b ``well_at_burst_mv``, ``held_cm_mv`` and
       ``latency_us`` (rows main_a_typical, main_b_typical, wake_a, wake_b)
   * - 25
     - The power row is read at 10 kHz and the wake rows at 100 kHz, so a
       well bias scaled by the clock could give about ten times the well
       current while listening. The wake rows were about to be declared out
       of reach with that lever untried.
     - serious
     - Tried with the bias source ten times wider at tt: 11.2 mV just after
       RXEN and 3.2 mV for a listening receiver within the first period, no
       crossing, because the resting stack rises with the well. This is the
       fourth attempt in the wake rows' out_of_reach records.
     - design notes (A listening receiver is slower, not faster); wake_a and
       wake_b ``held_diff_mv``
   * - 26
     - A fixed bias current of about 8 nA in place of the off pfet would
       lower the ff, 70 C wells to about 0.28 V and lose wake A there, and
       at 0 C would let the resting outputs reach 225 to 375 mV, where the
       code-8 threshold is 4 to 6 mV.
     - serious
     - The off-pfet bias stays. The idle-offset mismatch run adds ss, 0 C,
       and any self-biased replacement gets a start-up row on the well
       voltage that it reaches at ss, 0 C and ff, 70 C.
     - rectifier_idle ``idle_diff_mv`` at tt, ss_cold and ff_hot (row
       rectifier_idle_offset); wake_a at ff_hot
   * - 27
     - Transmit, then listen. With 2 V peak and RXEN low the shunted nodes
       reach -0.57 V and pull the wells to -0.11 V at ff, 70 C, and a few nA
       of bias takes about 140 us to restore them, so a reply burst soon
       after RXEN rises meets wells near 0 V.
     - serious
     - Every node that the RF reaches stays at or above VSS with RXEN low,
       and a transmit-then-listen case prints the well voltage at the burst.
     - overstress at ff_hot (row overstress); ``make transmit-listen``
       (design notes)
   * - 28
     - A wake run that ended at its own decision never let the other test
       decide with RF present, so the only rows could not fail, and the
       crossing was read on the rectifier outputs, which in the high half do
       not show the held level.
     - serious
     - The burst starts just after a decision of its own test, the other
       test decides 9.8 us into it, and the crossing is read on INA minus
       INB while the sampling switch is closed.
     - wake_a and wake_b ``wrong_wake`` (rows only_a_typical, only_b_typical,
       only_a, only_b) and ``held_diff_mv``
   * - 29
     - The whole sign-off took 579 CPU-minutes and 82 minutes, and the last
       landings 84 to 110 minutes against CI's 120. The extracted comparator,
       the model's block simulations, the flow and three more faults would
       bring it to 750 to 900 CPU-minutes.
     - serious
     - The whole ``.ci/run`` stays within 60 minutes and 450 CPU-minutes
       before those parts land. The trim bench's searches are shortened at
       the same resolution, the wake runs end at the other test's decision
       unless they cross, and the RF benches use KLU.
     - README, CPU time, from the last whole run (row cpu_budget)

Review of the held value
------------------------

A whole-receiver case in which the other band's test decides early in a
burst was run at every corner after the comparator was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - Deciding 0.4 us into a 100 mV burst, the B test took the held RF
       ripple as a win at tt and ff, 70 C.
     - serious
     - 300 kohm low-pass before each sampling switch, 100 fF rectifier
       storage switched by RXEN.
     - early_decision
