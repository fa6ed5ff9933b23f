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
