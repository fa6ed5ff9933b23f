Design notes
============

Each design failure met so far, with its cause and the fix. Figures name the
run that made them.

Rectifier
---------

Rectifier settling misses by an order of magnitude
   The plan expected one zero-bias stage to move by 8 mV in about 5 us at
   tt and 100 us at ss, 0 C. The short-circuit current of a stage is far
   below the diode's current at +100 mV, because the diode conducts only near
   the peaks and the reverse half takes part of it back. At 86 mV of drive a
   W = 2 um, L = 0.15 um diode averages 1.3 pA at tt and 0.044 pA at ss,
   0 C (1 kHz transient, so that displacement current is negligible). With
   L = 0.5 um it averages 2.1 pA and 0.18 pA, and with the body tied to the
   gate 4.2 pA and 0.38 pA. The stack then needs far longer than 10 us to
   reach the threshold at every corner. The three attempts are in the table
   below. The wake rows stay pending with their best figures.

   Each attempt ran the rectifier bench at ss_cold (ss, 1.5 V, 0 C), first
   case only: a 100 mV peak 433 MHz burst at TANK_A, both rectifiers loaded
   by the input mux and the clocked comparator at codes 0. The figure is
   RECT_A minus RECT_B 5 us and 10 us after the burst starts (``signoff sim
   signoff/olowur.toml rectifier --corner ss_cold`` on a copy with the
   attempt's rectifier). No attempt crossed 32 mV, or 16 mV, within 10 us.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Diodes
        - Coupling
        - At 5 us
        - At 10 us
        - CPU
      * - 1
        - W = 2 um, L = 0.15 um on both sides, body on the substrate
        - 29 fF on both sides
        - -0.40 mV
        - +0.04 mV
        - 390 s
      * - 2
        - L = 0.5 um; W = 10 um on the P side, 0.42 um on the N side, whose
          input is VSS; body on the substrate
        - 150 fF P side, 9 fF N side
        - -1.20 mV
        - +0.03 mV
        - 397 s
      * - 3
        - as attempt 2, each body tied to its gate in an isolated p-well
        - as attempt 2
        - -4.13 mV
        - +0.07 mV
        - 424 s

   Attempt 3 was the first cut. At tt it gives 5.0 mV at 5 us and 1.6 mV at
   10 us for 433 MHz, and RECT_B minus RECT_A is 1.1 mV at 10 us for
   915 MHz (rectifier bench, tt). The readings at 5 us fall in a high half,
   when the sampling switch has just opened and injected its channel charge
   into both rectifier outputs; the readings at 10 us follow the switch's
   closing, when each output shares its charge with the comparator input.
   Both disturbances are of the same order as the rectified signal, so the
   sampling switch's charge injection is the next thing to reduce once the
   rectifier is fast enough for it to matter.

Forward body bias limited by the well's junction current
   Every diode of a rectifier now sits in one isolated p-well (port WELL),
   and the rectifier bias holds both wells above VSS. The bias is an off
   pfet_01v8_lvt whose subthreshold current (about 1.6 nA at tt, 1.8 V) feeds
   both wells through 50 um of res_high_po each, with a 1.25 pF MIM capacitor
   on each well. Each well settles where its own n+ junctions take that
   current, so the bias is junction-referenced and needs no start-up. With
   RXEN low every stage node is at VSS and every junction conducts, so the
   wells sit lowest then (0.249 V at tt), and a burst that follows RXEN
   soon after meets that level. After a long idle with RXEN high the nodes
   have risen and the wells reach 0.33 V.

   The 3 nW budget of the bias sets the speed. With an ideal source the
   speed grows steeply with the well voltage, but the junction current
   grows about 4.4 times for each 50 mV (3.8 nA for one W = 30 um rectifier
   at 0.3 V, tt, RXEN low, and 17 nA at 0.35 V), and the bias must supply
   it from VDD. The attempts below ran a one-off copy of the rectifier bench
   (433 MHz, 100 mV peak at TANK_A, the real mux and comparator, tt,
   1.8 V, reltol = 1e-5) and give RECT_A minus RECT_B 8 us after the
   burst starts. No attempt crossed 16 mV.

   .. list-table::
      :header-rows: 1

      * - Diodes (W, L)
        - Coupling
        - Well
        - At 8 us
        - CPU
      * - 10 um, 0.5 um
        - 150 fF
        - 0.30 V, ideal source
        - 10.8 mV (reltol = 1e-6)
        - 661 s
      * - 10 um, 0.5 um
        - 150 fF
        - 0.40 V, ideal source
        - 15.4 mV (reltol = 1e-6)
        - 670 s
      * - 30 um, 0.5 um
        - 430 fF
        - 0.30 V, ideal source
        - 13.5 mV
        - 392 s
      * - 30 um, 0.5 um, first stage on the tank node
        - 430 fF
        - 0.30 V, ideal source
        - 13.2 mV
        - 391 s
      * - 20 um, 0.5 um
        - 300 fF
        - bias block, 0.261 V
        - 8.85 mV
        - 381 s
      * - 30 um, 0.5 um
        - 430 fF
        - bias block, 0.248 V
        - 9.49 mV
        - 376 s
      * - 10 um, 0.5 um
        - 150 fF
        - bias block, 0.282 V
        - 7.70 mV
        - 365 s
      * - 30 um, 0.5 um
        - 300 fF
        - bias block, 0.248 V
        - 8.11 mV
        - 369 s

   The design is the W = 30 um, 430 fF row, whose stack has about three
   times the output capacitance of the hold capacitors, mux and wiring.
   Coupling the first stage straight to the tank node saved nothing. On the
   rectifier bench at its own tolerance (reltol = 1e-6, step 1/15 of the RF
   period) the design reaches 11.5 mV at 8 us and 2.8 mV at 10 us for
   433 MHz at tt, 1.8 V, with no crossing of 16 mV (about 870 s of CPU).

   The rectified difference moves in steps set by the sampling switch. While
   the switch is closed (the low half of the clock) the outputs share their
   charge with the hold capacitors and rise by about 0.4 mV per us. When it
   opens the outputs jump to the level of the stack behind them (1.8 mV to
   about 10 mV at 4.5 us in the design), and when it closes again they fall
   back toward the held level (1.8 mV 10 us into the burst). The comparator
   decides on the held level, which stays far below the difference printed
   at 8 us.

Hold capacitance slowed the held level
   The held level is what the comparator decides on, so the attempts below
   keep the sampling switch closed for the first 8 us of the burst and read
   INA minus INB just before the first rising edge (433 MHz, 105 mV peak at
   TANK_A, tt, 1.8 V, the real mux and comparator, reltol = 1e-5 on a grid
   of three points per RF period, one-off decks outside the repository on the
   netlists of commit a51fc25 with each row's change, each about 600 s of
   CPU). With 204 fF of hold capacitance per input the design
   reached 4.5 mV. Cutting the hold to 51 fF per input gave 7.8 mV, and
   removing it gave the same, so the stack itself now sets the speed. The
   resolve bench with 51 fF (the comparator of commit 51c11aa, single-bench
   runs at tt and ss_cold) reads at most 0.005 mV of differential kick per
   decision at tt and ss, 0 C, and 44 ns at ss, 0 C with 0.45 V common mode.
   The comparator now has 51 fF per input.

   .. list-table::
      :header-rows: 1

      * - Change from the design (W = 30 um, L = 0.5 um, 430 fF)
        - Hold per input
        - Well
        - Held at 8 us
        - At 18 us
      * - none
        - 204 fF
        - bias block, 0.248 V
        - 4.5 mV
        - 8.2 mV
      * - none
        - 51 fF
        - bias block, 0.248 V
        - 7.8 mV
        - 12.0 mV
      * - none
        - none
        - bias block, 0.248 V
        - 7.8 mV
        - 10.2 mV
      * - W = 90 um, 1.3 pF coupling, bias source three times wider
        - 204 fF
        - bias block, 0.249 V
        - 5.3 mV
        - 9.4 mV
      * - none
        - 51 fF
        - 0.30 V, ideal source
        - 11.1 mV
        - 18.5 mV
      * - none
        - 51 fF
        - 0.35 V, ideal source
        - 14.8 mV
        - 22.5 mV
      * - none
        - 51 fF
        - 0.40 V, ideal source
        - 16.7 mV
        - 24.3 mV
      * - W = 15 um, 215 fF coupling
        - 51 fF
        - 0.35 V, ideal source
        - 13.0 mV
        - 20.3 mV
      * - L = 0.35 um
        - 51 fF
        - 0.30 V, ideal source
        - 12.0 mV
        - 19.7 mV
      * - L = 0.7 um
        - 51 fF
        - 0.30 V, ideal source
        - 9.4 mV
        - 16.0 mV
      * - 600 fF coupling
        - 51 fF
        - 0.30 V, ideal source
        - 11.7 mV
        - 19.0 mV
      * - L = 0.25 um
        - 51 fF
        - 0.30 V, ideal source
        - 9.1 mV
        - 15.2 mV
      * - L = 0.35 um, 600 fF coupling
        - 51 fF
        - 0.30 V, ideal source
        - 12.3 mV
        - 19.9 mV

   A 16 mV held level at 8 us needs the wells near 0.40 V at tt. The
   junction current that the bias must then supply is several tens of nA
   for each rectifier with the stack's nodes at VSS, far beyond the 40 nW of
   the whole macro, and it grows with width as fast as the rectified current
   does. The bias source is now five times wider (about 8 nA at tt, 1.8 V),
   which holds the wells at 0.30 V with RXEN low and 0.39 V after a long
   idle, and costs about 10 nW more at tt (power bench at tt on commit
   51c11aa, 33.0 nW). The diodes are now L = 0.35 um with 600 fF of coupling
   per stage, the best row of the table.

   In the whole circuit at tt (wake_a bench, 433 MHz, 1.8 V, commit 4117485,
   single-bench run) the difference still misses 16 mV within a period:
   RECT_A minus RECT_B is 7.7 mV 9.8 us into the burst, just before the B
   test's decision. Two one-off copies of that run, let go on to the first A
   decision 19.8 us into the burst, both set WAKE_A there, with 13.8 mV of
   difference (CK high for the usual 5 us) and 13.8 mV (CK high for 1 us).
   The length of the hold phase therefore costs nothing. When the sampling
   switch opens, the rectifier outputs lose 6 mV to its channel charge, and
   RECT_A, which carries 26 mV of RF ripple once the hold side is cut off,
   sits about 10 mV lower than RECT_B on average until the switch closes
   again. The comparator decides on the held side, which keeps the
   difference, while the wake bench reads its crossing on the rectifier
   outputs, which show the held difference only in the low half. The
   receiver wakes at tt, but its
   worst-phase latency, the crossing plus one A period of 20 us, is about
   40 us against 30 us.

A listening receiver is slower, not faster
   The wake benches used to start the burst 9 us after RXEN rose, when the
   wells are still near 0.30 V. Without RF the wells climb to 0.35 V 80 us
   after RXEN and 0.39 V after 400 us, so a receiver that has listened for a
   while was expected to meet the burst faster. Two one-off copies of the
   wake_a bench at tt (commit 57c4db1) tried it. In the first, the
   operating point was taken with RXEN high and RXEN then pulsed low for
   0.5 us to clear the latches. The shunts emptied the stack, its n+
   junctions then drew the 1.25 pF well capacitors back toward 0.30 V within
   a few us, and the best 0.1 us average of RECT_A minus RECT_B within the
   first period was 8.0 mV against 7.7 mV in the sign-off run. In the
   second, RXEN stayed high from the operating point (wells at 0.39 V),
   with the wake latches started clear by ``.nodeset``. The junction
   current that the wells push into the stack had lifted every node at rest
   (RECT_A and RECT_B at 0.236 V at the operating point), so the upper
   stages kept only about 0.15 V of forward bias, and the best average was
   3.3 mV.

   Two one-off copies of the wake bench on commit b7fad16 met the burst the
   same way at ff, 70 C, 1.5 V. The wells rested at 0.452 V and both
   rectifier outputs at 0.353 V. Wake A crossed 16 mV 9.7 us into the burst,
   a latency of 29.7 us against 24.0 us in the sign-off run of commit
   5fccb91. Wake B reached 13.3 mV 9.8 us into the burst and printed no
   latency, although WAKE_B set at that decision, because the code-8
   threshold at that common mode is below 16 mV.

   More well current does not help a listening receiver. One-off copies of
   the wake bench on commit b7fad16 with the bias source ten times wider, the
   current that a well bias scaled by the clock could give at 100 kHz while
   the power row holds at 10 kHz, ran at tt. Just after RXEN the best 0.1 us
   average of RECT_A minus RECT_B within the first period rose from 7.8 to
   11.2 mV (10.9 mV at 1.5 V), short of 16 mV. For a listening receiver the
   wells rose from 0.390 to 0.468 V and the resting outputs with them, from
   0.236 to 0.309 V, and the best average stayed at 3.2 mV against 3.3 mV.
   The stack rests on the junction current that the wells inject, so its
   lift follows the well. These runs are the fourth attempt in the lock's
   out_of_reach records of main_a_typical, main_b_typical, wake_a and
   wake_b.

The wake benches judged the most favourable state
   With the burst 9 us after RXEN, the stack met it at VSS, the state in
   which it is fastest, and the run ended at the first decision of its own
   test, so the other test never decided with RF present and the only rows
   could not fail. The crossing was also read on RECT_A minus RECT_B, which
   in the high half shows the stack's own level rather than the held one.
   The wake benches now take the operating point with RXEN high and both
   wakes clear, and start the divider enabled in the phase of their own
   test. The first rising edge 0.1 us into the run is a decision of that
   test, the burst starts 0.2 us later, the other test decides 9.8 us into
   the burst, and the run ends 0.2 us after that unless the held
   difference has crossed. The crossing is read on INA minus INB in 0.1 us
   windows while the sampling switch is closed, and every run prints the
   held difference and common mode over the 0.1 us before the other test's
   decision (held_diff_mv, held_cm_mv) and the well and RECT_A levels at
   the burst. ``make wake-long`` runs the tt cases of both bands on to the
   wake for at most 60 us of burst.

   The latches and the divider's flops are set by ``.ic`` and not by
   ``.nodeset``. With ``.nodeset`` the operating point at tt, 1.8 V came out
   as asked, but at 1.5 V dynamic gmin stepping failed, the true gmin
   stepping that followed lost the node set, and both wakes came out set at
   time zero.

   The listening benches at tt (single-bench runs of commit ce5366b) rest
   with the wells at 390 mV and RECT_A at 229 mV. The held difference at the
   other test's decision 9.8 us into the burst is 3.43 mV at 433 MHz
   (3.33 mV at 1.5 V) and 1.96 mV at 915 MHz, with the inputs held at
   236 mV. At ff, 70 C, 1.5 V (wells 452 mV, RECT_A 349 mV) the 433 MHz
   difference crossed 16 mV 9.7 us into the burst and WAKE_A set 28 ns after
   the A decision 19.8 us in, a latency of 29.73 us. The 915 MHz difference
   held 13.76 mV at the A decision, with no crossing and no wrong wake.
   A 60 mV burst at tt held -0.24 mV, no rise at all within the period.

   ``make wake-long`` on commit ce5366b ran both bands at tt, 1.8 V on to
   the wake. At 433 MHz WAKE_A set at the A decision 19.8 us into the burst,
   with 7.5 mV held over the 0.1 us before it. At 915 MHz WAKE_B set at the
   third B decision, 59.8 us into the burst, with 8.5 mV held. Neither
   difference crossed 16 mV, so no latency is defined for either. Both woke
   below 16 mV because the code-8 threshold at the listening common mode
   lies well below its nominal value, which is the threshold rows' miss and
   not a speed of the detector.

Tolerance of the biased rectifier
   A 2 us burst on the design (433 MHz, 100 mV peak, tt, one-off copy of
   the rectifier bench with the bias block) gave these values of RECT_A
   minus RECT_B 2 us after the burst starts. The bench uses reltol = 1e-6
   with the step held at 1/15 of the RF period.

   .. list-table::
      :header-rows: 1

      * - reltol
        - Step, RF periods
        - At 2 us
        - Against 1e-7
        - CPU
      * - 1e-7
        - 1/40
        - 1.183 mV
        -
        - 501 s
      * - 1e-6
        - 1/40
        - 1.151 mV
        - -2.7%
        - 208 s
      * - 1e-5
        - 1/40
        - 0.902 mV
        - -24%
        - 117 s
      * - 1e-6
        - 1/20
        - 1.156 mV
        - -2.3%
        - 184 s
      * - 1e-6
        - 1/15
        - 1.156 mV
        - -2.3%
        - 171 s

Well bias spreads over process
   The off pfet's leakage spreads over four decades between ss, 0 C and
   ff, 70 C, while the junctions that load it hardly move with process.
   With RXEN low the wells sit at 0.13 V at ss, 0 C, 1.5 V and at 0.30 V at
   ff, 70 C, 1.95 V, where the bias draws 255 nA; after a long idle they
   reach 0.18 V and 0.40 V (operating points of both rectifiers with the
   bias block). At ff, 70 C the idle outputs reach 0.31 V and the idle
   offset 1.83 mV sigma over 30 samples (rectifier_idle bench), against
   1.06 mV at tt. A bias current that does not depend on process would
   keep the wells near 0.25 V after RXEN low at tt and let them rise at
   cold and fall at ff, 70 C.

Default tolerances give a false rectified drift
   A single stage at 433 MHz drifted negative by 2.7 mV per us with
   ngspice's default tolerances, even with an ideal junction diode in place
   of the MOS diode. The rectifier nodes carry pA against uA of displacement
   current, and a relative error of 1e-3 in each Newton solution leaves a
   biased charge every RF cycle. With reltol = 1e-6 the drift is gone and
   the result agrees within 12% with reltol = 1e-7. The first cut held the
   step at 1/40 of the RF period with trtol relaxed. Device bypass gives a
   false drift again, so it is not used. The step that the RF benches use now
   is in the entry on truncation-error control below.

gmin across every junction
   ngspice puts gmin (1e-12 S) across each junction diode, which is 1.8 pA
   on a reverse-biased well at 1.8 V and 0.1 pA on a diode at 100 mV. The
   RF benches set gmin = 1e-15.

Kit well diode stalls the transient
   The kit's p-well to deep n-well diode carries a near-zero series
   resistance, and with it a 1 us transient of the rectifier bench took ten
   times as long, with many rejected points. Each rectifier's shared well is
   modelled by its capacitance to the deep n-well at 1.8 V reverse bias,
   scaled from an AC run of the kit diode (11.8 fF for the well of one
   W = 10 um diode) to 200 fF for eight W = 30 um diodes. Its leakage, about
   10 fA, is left out. The n+ to p-well junctions are in the MOS junction
   model, since every diode's body is the well and carries ad, as, pd and ps.

Whole-circuit RF runs exceed the CI budget
   At the first cut's tolerances the whole circuit cost about 110 s of CPU
   per microsecond of a 433 MHz burst and twice that at 915 MHz, and each
   wake run was cut at 6 minutes in CI, so its rows were never measured. The
   wake runs now end once their verdict is settled: right after the other
   test's decision 9.8 us into the burst when the difference has not crossed
   the threshold, or at the wake edge of the second decision of their own
   test when it has. They step as in the entry on truncation-error control.

   A first clean-clone run with the grid of five at reltol = 1e-6 (commit
   3330de7, stopped after 48 minutes) showed what that costs with eight runs
   side by side: 21 to 22 minutes for each wake A run that stops at the
   other test's decision, 40 minutes for wake A at ff_hot, 1.5 V, which
   crossed and went on to the wake, and 44 minutes for wake B at ss_cold.
   The 915 MHz runs that cross would have taken about 90 minutes, and the
   whole run about two hours, against CI's limit of 120 minutes. The benches
   moved to the grid of three at reltol = 1e-5, and the disabled and
   common-mode benches later to a grid of two. The sign-off run of commit
   1cc462d took 92 minutes and 651 CPU-minutes in all. Its longest run was
   wake B at ff_hot, 1.5 V, which now crosses and goes on to the wake
   (47 minutes), and the 30 trim samples took 177 CPU-minutes (README, CPU
   time). The sign-off run of commit 5fccb91, with the same benches, took
   82 minutes and 579 CPU-minutes, its wake B run at ff_hot 40 minutes.

   The wake benches then moved to a listening receiver whose first rising
   edge is a decision, which removed the 10 to 20 us that each wake run
   simulated before the burst at a 1 ns step, and the RF benches moved to
   KLU. With the shorter trim searches, the sign-off run of commit 61c0010
   took 26 minutes and 175 CPU-minutes, its longest run a common-mode run of
   8.9 minutes, and every wake run 2.4 to 5.7 minutes. The run of commit
   d985865, with the same benches and figures, took 34 minutes and 226
   CPU-minutes (README, CPU time).

   With the drawn comparator in every bench the sign-off run of commit
   477bcd1 took 59 minutes and 347 CPU-minutes: the trim samples 100
   CPU-minutes in all (66 before), and the two overstress runs 19 minutes
   each, which started 37 minutes in because their row comes after the
   others. KLU cut a trim sample by 14% and a resolve run by 5% with the same
   figures (reruns of that run's folders); it did not speed the overstress
   bench. The overstress row now runs each of its four cases apart, at most
   8 minutes each. The sign-off run of commit c0e4b95 took 53 minutes and
   315 CPU-minutes with the same figures, but for one resolve delay that
   moved by 0.01 ns (README, CPU time).

Trim searches spent most of the trim bench
   Each trim sample simulated 1.36 ms, and the 30 samples took 177
   CPU-minutes in the sign-off run of commit 5fccb91. About three quarters
   of the time points fall within 100 ns of a clock edge, so the cost goes
   with the number of decisions, and most decisions were in the searches
   after the calibration. Each DEC search bisected a 160 mV window in
   13 steps, and each wake trial held RXEN low for a whole period. The DEC
   searches now bisect windows about their expected values: 16 mV plus or
   minus 4 mV in 9 steps for the thresholds at the read codes, and the
   offset expected from the read code (16 mV less 1 mV a code) plus or minus
   8 mV in 10 steps at code 0. Every search ends within 0.016 mV, against
   0.020 mV before. A 2 us RXEN pulse inside a period clears the latches
   before each wake trial, so the wake search takes 27 periods instead of 45,
   and a sample simulates 1.04 ms. A threshold search that pins at an end of
   its window still withholds the row figures, while a pinned offset search
   withholds only the offsets, which no row judges.

   The same 2 us pulse first also cleared the latches before the DEC
   searches. In the clean-clone sign-off run of commit b6dbfee, sample 21
   then read an A offset of 0.008 mV, and its A threshold search pinned, so
   the four trim rows had no figure at that sample. The sample's deck with
   the former bench read 2.885 mV and 15.56 mV. With RXEN low for a whole
   period before the DEC searches, as before, the same deck read 2.883 mV
   and 15.63 mV. The cause within the pulse was not found. The DEC searches
   keep the whole-period clear, and the wake trials, whose thresholds agree
   with the DEC ones at every sample of that run, keep the pulse.

   Single-bench runs at ss_cold, samples 1 to 4, two side by side, before
   (commit ce5366b) and after (commit f5bb400), gave the same codes and no
   wake during test. The row figures moved by 0.002 to 0.025 mV, within
   the disagreement between the DEC and wake thresholds of one sample, and
   the CPU per sample fell from about 200 s to 124 to 128 s.

   .. list-table::
      :header-rows: 1

      * - Sample
        - error_a_mv
        - error_b_mv
        - wake_error_a_mv
        - wake_error_b_mv
      * - 1
        - 0.791, 0.805
        - 0.322, 0.320
        - 0.830, 0.828
        - 0.330, 0.328
      * - 2
        - 0.498, 0.523
        - 0.967, 0.977
        - 0.553, 0.531
        - 0.975, 0.969
      * - 3
        - 0.557, 0.555
        - 0.615, 0.617
        - 0.502, 0.500
        - 0.607, 0.609
      * - 4
        - 0.205, 0.211
        - 0.635, 0.633
        - 0.197, 0.203
        - 0.627, 0.625

   Two step settings were tried and dropped. ``set xtrtol=7`` (ngspice
   tightens its step tolerance when XSPICE devices are present) ran 1.9
   times faster but moved sample 1's B code from 18 to 24 and its
   wake_error_a_mv from 0.83 to 3.48 mV. A 1 us maximum step ran 20% faster
   but calibrated sample 3 to codes 7 and 20 instead of 14 and 17.

Solver settings of the RF benches
   One-off copies of the wake_a deck of commit ce5366b at tt (listening
   receiver, 2 us of 433 MHz burst, several runs side by side) compared the
   linear solvers and device bypass.

   .. list-table::
      :header-rows: 1

      * - Setting
        - CPU
        - RECT_A at 2.3 us
        - Held INA minus INB
      * - SPARSE (default)
        - 87.6 s
        - 229.7566 mV
        - -0.0004 mV
      * - KLU
        - 81.5 s
        - 229.7567 mV
        - -0.0011 mV
      * - KLU, bypass = 1
        - 42.6 s
        - 227.6925 mV
        - 0.0137 mV

   KLU gives the same levels for 7% less CPU, and the wake, common-mode and
   disabled benches use it. Bypass halves the CPU but skips device
   evaluations that the picoampere rectifier currents depend on. Over the
   whole wake_a run at tt it moved the held difference at the other test's
   decision from 3.43 to 4.08 mV, so it is not used.

Common-mode levels at reltol = 1e-4 were not true
   The first common-mode bench ran at reltol = 1e-4 and relied on the
   numerical drift being common to both paths. A one-off comparison on a
   forward-biased rectifier (tt, 10 us) gave 4.51 mV of RECT_A minus RECT_B at
   reltol = 1e-4 against 13.61 mV at 1e-7, so the levels that the comparator
   sees were wrong by a factor of three, and the comparator's input range
   could not be judged from them. The bench now uses the RF step below and
   prints the highest rectifier output level.

Truncation-error control set the RF step
   With reltol = 1e-6 and trtol = 100 the truncation-error control still set
   the step, at about 60 points per RF period with a fifth of them rejected,
   whatever the maximum step (1/15 and 1/40 of the period gave 63,800 and
   59,700 points in the same 2.2 us). The wake bench's ``tran 0.2n`` also held
   its whole run, the time before the burst included, to 0.2 ns, and its grid
   of 15 breakpoints per period cut the step to a tenth after each one, at
   about 65 points per period. The RF benches now switch truncation control
   off (trtol = 1e4), allow 1 ns steps, and set the step from the burst on by
   a breakpoint grid of five points per RF period (wake and rectifier
   benches) or three (disabled, common mode). ngspice cuts the step to a
   tenth of the interval after each breakpoint and doubles it from there, so
   a grid of five gives about 22 points per period and a grid of three about
   12.

   One-off runs of both rectifiers on the tank model, with their diodes in a
   well held at 0.3 V and 200 fF on each output, 2 us of 433 MHz at tt, gave
   RECT_A minus RECT_B:

   .. list-table::
      :header-rows: 1

      * - Step
        - reltol
        - Points
        - mV
        - CPU
      * - uniform 1/80 of the period, truncation control on (reference)
        - 1e-7
        - 164,822
        - 1.2124
        - 164 s
      * - uniform 1/40, trtol = 100 (the old settings)
        - 1e-6
        - 59,675
        - 1.2183
        - 47 s
      * - uniform 1/15, trtol = 100
        - 1e-5
        - 25,582
        - 2.0736
        - 26 s
      * - uniform 1/20, truncation control off
        - 1e-6
        - 19,060
        - 1.2524
        - 21 s
      * - uniform 1/20, truncation control off
        - 1e-5
        - 19,060
        - 1.2510
        - 16 s
      * - uniform 1/10, truncation control off
        - 1e-5
        - 9,535
        - 1.2891
        - 10 s
      * - grid of five, truncation control off
        - 1e-5
        - 19,131
        - 1.2214
        - 18 s
      * - grid of five, truncation control off
        - 1e-4
        - 19,131
        - 1.1797
        - 16 s
      * - grid of four, truncation control off
        - 1e-5
        - 15,323
        - 1.2555
        - 15 s
      * - grid of three, truncation control off
        - 1e-5
        - 11,503
        - 1.1892
        - 11 s

   Every point takes about three Newton iterations whatever the tolerance,
   so the cost follows the number of points. On these loads reltol = 1e-5
   agreed with 1e-6, but with the input mux and clocked comparator behind
   the forward-biased design it did not. The same one-off copy of the
   rectifier bench as in the entry on the tolerance of the biased rectifier
   (2 us of burst, tt, against 1.183 mV at reltol = 1e-7 and 1/40 of the
   period) gave:

   .. list-table::
      :header-rows: 1

      * - Step, truncation control off
        - reltol
        - At 2 us
        - Against 1e-7
        - CPU
      * - grid of five
        - 1e-6
        - 1.2035 mV
        - +1.7%
        - 55 s
      * - grid of five
        - 1e-5
        - 1.0261 mV
        - -13%
        - 46 s
      * - uniform 1/20
        - 1e-5
        - 1.0335 mV
        - -13%
        - 55 s
      * - grid of four
        - 1e-6
        - 1.2588 mV
        - +6.4%
        - 47 s
      * - grid of three
        - 1e-6
        - 1.2963 mV
        - +9.6%
        - 42 s
      * - grid of three
        - 1e-5
        - 1.1683 mV
        - -1.3%
        - 32 s

   The wake benches use the grid of three at reltol = 1e-5, 1.3% below the
   reference for 58% of the CPU of the grid of five at 1e-6, which they used
   first (see the entry on the CI budget). A grid of two at reltol = 1e-5
   read 0.927 mV, 22% low, for 23 s. The disabled and common-mode benches
   use it, because their rows count wakes, the disabled bench's shunts hold
   every rectifier node, and the common-mode bench drives two identical
   paths alike. The rectified levels that the common-mode bench prints are
   low by as much, so the highest output there is read from the run of
   commit 85bae02 on the grid of three (581 mV at ff_hot).
   Raising vntol to 1e-4 left the grid-of-five figure unchanged to five
   digits, and a looser abstol (1e-10) read 13% low. The rectifier bench,
   which no row reads, keeps its own step of 1/15 of the period with trtol
   relaxed.

   On the whole circuit (wake A bench, tt, 1 us of 433 MHz after 1.5 us
   without RF) the grid of five took about 90 s of CPU per microsecond of RF
   at reltol = 1e-5 and 1e-6 alike, against about 270 s with the old
   settings. Device bypass saved 20% there but moved RECT_A minus RECT_B by
   0.5 mV in 1 us, and with vntol = 1e-9 it saved 8% and still moved it by
   0.04 mV, so it stays off. KLU saved 3%. ngspice's ``option`` command does
   not change trtol in a paused run, so one setting serves the whole run.

A control-block save is dropped by reset
   The first sign-off run lost its common-mode run at ss_cold to the kernel's
   out-of-memory killer (4.5 GB for one ngspice). The RF benches set their
   ``save`` in the control block and then ran ``reset`` after the AC gain, which
   drops it, so the transient kept every node at every point. The saves are now
   ``.save`` lines in the netlist, which reset keeps, and the overstress bench
   frees each case's plot (about 340 MB a run in the next sign-off run).

Comparisons read as redirection in the control language
   ``let wrong_wake = other_max > vdd / 2`` wrote the vector to a file named
   ``vdd`` and left ``wrong_wake`` equal to ``other_max`` (a first wake A
   trial printed 9.6e-5 for it). Every comparison in a control block now
   uses ``gt``, ``lt``, ``and`` and ``or``.

Source amplitude from the AC gain lands high at 915 MHz
   The wake benches set the antenna amplitude from an AC run at the burst
   frequency. The rectifiers' large-signal input differs from their
   small-signal one, and a 1 us wake B trial at tt applied 102.7 mV instead
   of 100 mV, outside the 98 to 102% window in which the bench prints a
   latency (433 MHz: 101.6 mV). Every RF bench now corrects the AC guess with
   a 0.3 us transient of the whole circuit with the receiver enabled, which
   costs about a tenth of a wake run. The wake A bench at tt then applied
   100.6 mV (first-cut rectifier, ``signoff sim`` deck run alone).

The AC gain was lost after the trial transient
   The first amplitude correction scaled the AC result by the trial's
   measured swing, but a vector of the AC plot is not visible once a
   transient has made a new current plot, and the control block stopped
   with 'amplitude is not available' (wake A bench, tt). The AC result is
   now kept as a control-language string before the trial.

RF ripple faked a threshold crossing
   A first wake A trial found the 16 mV crossing 0.4 ns after the burst
   started, on the RF ripple that the coupling capacitors leave on the
   rectifier outputs. The crossing is now the first 0.1 us window whose
   average difference is above the threshold.

Sampling switch charge lands on the rectifier outputs
   Each time the sampling switch opens, its channel charge goes into both
   rectifier outputs (about 3 to 4 mV, rectifier bench and block bench at
   tt), and each time it closes the outputs share charge with the
   comparator inputs. The rectifiers restore only pA, so at tt a 60 mV
   burst left RECT_A at -12 mV after 10 us. This does not decide any row
   yet, because the rectifier is slower still, but it must be reduced
   (dummy switches, or a smaller switch with bottom-plate timing) once the
   rectifier is fast enough.

Overstress beyond 1.95 V
   The first overstress runs, on the whole core without an input clamp,
   found 3.10 V at ss_cold and 3.01 V at ff_hot (2.3 us trials, 2 V peak
   with RXEN low) between a p-well that followed its diode's anode and the
   deep n-well on VDD. Each tank node now has an input clamp, the wells are
   held by the rectifier bias, and the bench runs on the blocks that the tank
   nodes reach. It is met at ss_cold and still missed at ff_hot, for two
   reasons that lie in the rectifier and not in the clamp. The runs below
   are ``signoff sim signoff/olowur.toml overstress --corner
   ss_cold,ff_hot``, with the stand-in rectifier and well bias. Each entry
   is the largest voltage between two terminals of any device the tank nodes
   reach, with the group of devices that sets it.

   .. list-table::
      :header-rows: 1

      * - Case
        - Tank node, ss_cold / ff_hot
        - ss_cold
        - ff_hot
      * - 433 MHz, 1 V peak, RXEN high, 12 us
        - 0.81 / 0.74 V
        - 1.89 V, comparator
        - 2.75 V, comparator
      * - 433 MHz, 2 V peak, RXEN low, 6 us
        - 0.99 / 0.90 V
        - 1.88 V, shunts
        - 2.38 V, shunts
      * - 915 MHz, 1 V peak, RXEN high, 12 us
        - 0.83 / 0.76 V
        - 1.89 V, comparator
        - 2.76 V, comparator
      * - 915 MHz, 2 V peak, RXEN low, 6 us
        - 0.99 / 0.91 V
        - 1.90 V, shunts
        - 2.31 V, shunts

   The tank swing and the device peaks in the last microsecond match the
   microsecond before within 1 mV. The comparator peaks with RXEN high are
   transients at the clock edge; over the last microsecond the largest
   voltage is 1.52 and 1.54 V at ss_cold and 1.97 and 1.98 V at ff_hot, in
   the shunt group. The rectified outputs settle more slowly. Averaged over
   the last microsecond, RECT_A at 433 MHz was 0.845 V at ss_cold and
   1.067 V at ff_hot after 6 us (an earlier run of the same bench), and
   0.838 and 1.098 V after 12 us, so it moves by at most 5 mV per
   microsecond at the end. Each corner took 33 to 36 minutes of CPU on one
   thread with the two corners side by side, and ff_hot 28 minutes alone,
   the 915 MHz run with RXEN high about 13 of them.

   The bench keeps ngspice's default tolerances, because every voltage it
   judges is hundreds of millivolts. The 433 MHz run with RXEN low at
   ss_cold was repeated once at reltol = 1e-4. The largest device voltage
   moved from 1.883 to 1.884 V over the run and from 1.821 to 1.833 V over
   the last microsecond, the tank swing from 0.992 to 0.988 V and the lowest
   well from -0.024 to -0.023 V, for 10 minutes of CPU against about 5.

   With RXEN low, the coupling capacitors pass part of the clamped swing to
   the shunted nodes, which swing to 0.56 V below VSS, and RECT_A to 0.29 V
   below. The shunt gates' node is driven by a minimum inverter and carries
   the swing through the gate capacitance, from 1.71 to 2.15 V. At ff_hot a
   shunt then sees 2.38 V between gate and drain, the mux's pfets see 2.24 V
   from RECT_A to their n-well on VDD, and the well, pulled to -0.09 V by
   the forward junctions, sees 2.04 V to the deep n-well. The shunt gates
   need a stiffer drive held below VDD, and the shunts must hold the nodes
   nearer VSS.

   With RXEN high and 1 V peak, the clamped swing still pumps RECT_A to the
   output clamp's level, 1.10 V at ff_hot and 0.84 V at ss_cold, far above
   the comparator's 0 to 0.45 V input range. The input pair is then off, and
   when the clock rises its drains are kicked 0.65 to 0.8 V below VSS, so
   the input devices see 2.6 to 2.75 V from drain to n-well. The shunt
   gates' node is kicked 17 mV below VSS, so its inverter sees 1.97 V. An
   output clamp near the top of the comparator's range would remove the
   first. These pairs were found by one-off runs of the first 2 to 4 us of
   the ff_hot cases at 433 MHz that print each pair.

   Later runs showed that neither fix is enough. On commit 51c11aa the bench
   read 2.738 V at ff_hot and 1.926 V at ss_cold (24.6 and 26.2 minutes of
   CPU), the RXEN-low shunt figure at ss_cold having risen from 1.90 V with
   the hold and bias changes. At ff_hot the supply equals the 1.95 V limit,
   so any node that dips below VSS next to an n-well, a deep n-well or a
   gate on VDD fails the row. One-off runs of the comparator and mux alone
   at ff_hot, with both inputs held by DC sources, put the drains at
   -0.74 V at 0.45 V held and -0.66 V at 1.1 V held, so the drain kick does
   not come from the high RECT level. The input pair draws its channel
   charge from its floating drains as the common source jumps by about
   1.2 V within 0.5 ns, and the drain reset nfets' junction only clamps it
   (-1.22 V without them). A tail-gate pulldown of W = 0.42, L = 8 um cut
   the dip to -0.022 V, which still fails at ff_hot, and slowed resolve at
   ss_cold, 0.45 V, from 44.3 to 72.1 ns, so it was not taken. With RXEN
   low, a shunt-gate inverter of W = 1 um each with 50 fF on its output,
   which holds the gate at VDD, raised the shunt figure from 2.37 to 2.52 V
   (433 MHz, 2 V case alone, 3 us), because the riding gate had followed the
   shunted nodes part of the way. An output clamp cannot help within the
   rectifier's current either. At 1 V peak the rectifier delivers 1.40 uA
   into 0.45 V and 0.71 uA into 0.6 V at ff_hot, while at 0.40 V a clamp
   must stay below about 1 pA. The present three-diode clamp already draws
   13.5 pA at 0.40 V at ff_hot, and the best candidate swept, one
   pfet_01v8_hvt diode of W = 0.42, L = 4 um, draws 0.92 pA there but only
   55 nA at 1.0 V. The row needs every node that the RF reaches to stay at
   or above VSS with RXEN high and low, which is a change to the disabled
   rectifier and to the comparator's tail timing.

Overstress at the tail turn-on and with RXEN low
------------------------------------------------

The overstress row allows 1.95 V between any two terminals, and at ff_hot the
supply is 1.95 V, so every node next to a gate, well or diffusion on VDD must
stay at or above VSS. On commit 249d8c2 the row read 2.707 V at ff_hot and
1.9501 V at ss_cold. Two causes set it. The comparator's input pair pulls its
drains below VSS each time the tail turns on, and with RXEN low the stack nodes
of both rectifiers swing below VSS. Every run below is a one-off run on commit
249d8c2 plus the change named, unless it is named as a ``signoff sim`` run.
The kept comparator change is in commit b6dbfee.

Comparator drains at the tail turn-on
   When the tail switch turns on, the common source rises by about 1.2 V within
   1 ns at ff, 70 C. The input pair draws part of its channel charge from its
   drains, which the reset devices have just released, and the drains fall
   until the reset devices' junctions catch them. The drains are now held by
   their reset devices until the tail is on. Two inverters of L = 1 um delay the
   release by about 1 ns, the drain reset devices are W = 1.5 um so that they
   sink the channel charge with a small drop, and the tail gate's pull-down is
   L = 3 um so that the common source rises over about 6 ns instead of 1 ns.

   The attempts were run on the comparator and input mux alone, with both
   inputs held by DC sources and a 1 MHz clock. Each entry is the lowest drain
   voltage over a clock cycle with the inputs held at 0 V. Each attempt adds
   one change to the one before.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - ff_hot
        - ss_cold
      * - commit 249d8c2
        - -0.733 V
        - -0.248 V
      * - 1, drain resets released by two L = 1 um inverters after the tail
        - -0.158 V
        - -0.035 V
      * - 2, drain resets W = 1.5 um instead of 0.42 um
        - -0.049 V
        - -0.009 V
      * - 3, tail gate pull-down L = 3 um instead of 0.15 um
        - -0.0093 V
        - -0.0023 V

   Attempt 3 is kept. With the inputs held near 1.1 V, as the RXEN-high cases
   of the overstress bench leave them, the channel forms later in the turn-on
   and the drains still reach about -0.03 V at ff_hot. A release delay of
   L = 0.7 um gave the same figures at 0 V and 0.45 V and saved 0.65 nW at tt,
   but it left -0.107 V in the bench at ff_hot, so L = 1 um stays. A 20 fF
   capacitor from the common source to each drain brought the dip at 0 V to
   -0.46 mV, which still fails the row, and it was not taken.

   Results of ``signoff sim`` on commit 249d8c2 plus attempt 3:

   .. list-table::
      :header-rows: 1

      * - Figure
        - commit 249d8c2
        - plus attempt 3
      * - overstress, comparator group, ff_hot
        - 2.707 V
        - 1.976 V
      * - overstress, comparator group, ss_cold
        - 1.782 V
        - 1.508 V
      * - overstress row, ff_hot
        - 2.707 V
        - 2.394 V (rectifier shunts, RXEN low)
      * - overstress row, ss_cold
        - 1.9501 V
        - 1.9501 V (rectifier shunts, RXEN low)
      * - resolve, ss_cold, 0 V / 0.45 V common mode
        - 30.2 / 36.9 ns
        - 40.0 / 46.9 ns
      * - thr_a_mv, ss_cold, 0 V / 0.45 V
        - 9.59 / 4.16 mV
        - 10.28 / 4.16 mV
      * - thr_b_mv, ss_cold, 0 V / 0.45 V
        - -9.59 / -4.16 mV
        - -10.28 / -4.16 mV
      * - power, tt
        - 34.70 nW
        - 37.43 nW

   The power rises by 2.7 nW, because the tail current runs into the held
   drains for about 1 ns of every decision. This is within the 40 nW limit but
   above the 37 nW budget.

   The drains are still a few millivolts below VSS at the turn-on, so the
   comparator alone would still miss the row at ff_hot. Two further dips lie
   outside the bench's cases. With the clock stopped and RXEN low, the RF
   ripple on the held inputs reaches the drains through the input pair and
   takes them 0.4 to 1.6 mV below VSS. When the tail turns off with the inputs
   held at 0 V, the held input falls to -0.15 V and a regeneration node to
   -0.16 V at ff_hot on commit 249d8c2, and to -0.30 V and -0.19 V with
   attempt 3, whose wider drain resets discharge the drains faster. The
   overstress bench holds the inputs near 1.2 V whenever the clock runs, so it
   does not see this turn-off dip.

Rectifier nodes with RXEN low
   With RXEN low and 2 V peak, each coupling capacitor (600 fF) drives its
   diode node with most of the clamped tank swing, and the minimum shunts
   (W = 0.42 um, several kilohms) do not hold it. The node swings about its
   mean until a diode or a junction conducts, so every stage node reaches
   -0.6 to -0.7 V, the wells follow through their junctions, and the shunt
   gates ride 0.24 V above VDD. A node that returns to VSS through devices
   alone and carries an RF swing must go below VSS, because its mean current is
   zero. Keeping it at or above VSS needs a DC level above the remaining swing,
   and that level must be stiff at RF.

   The attempts were one-off runs of the overstress bench's 433 MHz case with
   2 V peak and RXEN low, 2 us long. Each entry is the largest device voltage
   over the run and the lowest node of the stacks.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - ff_hot
        - ss_cold
      * - commit 249d8c2
        - 2.394 V, xrecta.xst2.p at -0.644 V
        - 1.928 V, xrecta.xst2.p at -0.725 V
      * - 1, every stage node shunted straight to VSS, shunts W = 4 um
        - 2.224 V, xrecta.xst4.p at -0.318 V
        - 1.909 V, xrecta.xst3.p at -0.494 V
      * - 2, every stage node shunted to its own well, shunts W = 4 um
        - 2.358 V, xrecta.xst4.p at -0.412 V, well A at -0.386 V
        - 1.853 V, xrecta.xst4.p at -0.363 V
      * - 3, every stage node shunted to a 0.6 V source, shunts W = 4 um
        - 2.014 V, stacks at or above VSS
        - 1.943 V, xrecta.xst1.p at -0.011 V

   None is kept. Stiffer shunts to VSS still leave the diode nodes swinging
   about 0.32 V each way at ff_hot, because 4 um shunts are not small beside
   the 612 ohm of a coupling capacitor at 433 MHz. The well is held only by its
   1.25 pF decoupling capacitor and swung from -0.39 to 0.80 V as soon as the
   shunts fed it. A level of 0.6 V kept both stacks at or above VSS, but only as
   an ideal source in a one-off run. It left the shunt gates 64 mV above VDD,
   which sets 2.014 V, and it would leave both rectifier outputs at 0.6 V when
   RXEN rises, above the comparator's input range. With 0.3 V the lowest node
   was -0.067 V. A change that meets the row needs much less RF on the stack
   with RXEN low, for example less coupling capacitance or a swing limited
   before the coupling capacitors, together with a rest level above what
   remains.

   The RXEN-high cases add a third contributor at ff_hot. Their shunt group
   reads 1.969 V at 433 MHz and 1.987 V at 915 MHz in the runs above, with and
   without attempt 3, because the shunt gates' node is kicked below VSS (see
   Overstress beyond 1.95 V).

Transmit, then listen
   ``make transmit-listen`` runs ``benches/transmit_listen.spice`` at tt and
   ff_hot on the blocks the tank nodes reach, the rectifier bias included. A
   433 MHz source that would drive tank A to 2 V peak runs from 0.2 us to about
   4 us with RXEN low, and RXEN rises at 5 us. A 100 mV peak burst starts at
   15 us, and the first decision after it falls at 20 us. A second run without
   the transmitter is the reference.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ff_hot
      * - tank A peak during the transmitter
        - 0.888 V
        - 0.845 V
      * - lowest well during the transmitter
        - -0.142 V
        - -0.136 V
      * - wells when RXEN rises
        - -0.021 V
        - 0.342 V
      * - well A / B at the burst, after the transmitter
        - 0.0040 / 0.0036 V
        - 0.461 / 0.461 V
      * - well A / B at the burst, no transmitter
        - 0.308 / 0.308 V
        - 0.461 / 0.461 V
      * - INA minus INB at the first decision, after the transmitter
        - 6.12 mV
        - 30.40 mV
      * - INA minus INB at the first decision, no transmitter
        - 9.96 mV
        - 30.31 mV
      * - burst amplitude at tank A
        - 105.4 mV
        - 105.5 mV

   At tt the wells are still at VSS 10 us after RXEN rises, and the held
   difference 5 us into the burst is 39% below that of a receiver that did
   not transmit. At ff_hot the bias current restores the wells within the
   first microseconds and the transmitter leaves no trace. The burst amplitude
   comes from the ac gain and is 5% above the nominal 100 mV in both runs.

   In a first version of the bench the transmitter stopped at the instant RXEN
   rose. The tank then rang down into enabled rectifiers, and at tt RECT_A
   stood 186 mV above VSS and 203 mV above RECT_B when the burst started. INA
   minus INB was 210 mV at the first decision, which an A test takes as a wake.
   At ff_hot the wells recovered to 0.461 V and the difference was 31.8 mV
   against 30.3 mV without the transmitter.

CPU time of the overstress bench
   On commit 249d8c2 one ``signoff sim`` run took 15.7 CPU-minutes at ff_hot
   and 11.1 at ss_cold, each corner alone. With attempt 3 both corners in one
   run took 18.2 and 17.0 CPU-minutes in two runs (9.3 and 8.5 minutes of wall
   time). The machine's load differed between the runs, so the change costs no
   measurable CPU time. The transmit-then-listen bench took 5.2 CPU-minutes for
   both corners.

Comparator layout
-----------------

``layout/comparator.tcl`` draws the comparator with its DACs, hold
capacitors, footer and decision latch in Magic from the kit's device
generators, taking every device's nets, W and L from
``spice/comparator.spice``; ``make layout`` writes
``build/layout/comparator.gds``. ``signoff/comparator.toml`` runs the kit's
DRC decks, LVS and the extraction on it, and both configurations simulate
the extracted comparator (capacitance only). The drawing as it stands:

- Devices stand bare side by side. Only the two devices at the ends of each
  row keep a guard ring, which ties the substrate or the row's nwell to its
  supply, and each row of pfets sits in one nwell.
- Rows from the bottom: the clock and decision logic (pfets, then nfets),
  with the shared clock inverters and the drain-reset release chain on the
  axis and the decision latch's halves, driven by OUTA and OUTB, on their own
  sides; the latch nfets; the load pfets; the cross pair with the A and B DAC
  banks beside it; the input pair as a1 b1 over b2 a2 with a dummy at each
  end, and the four hold capacitors over it in the same pattern.
- Each DAC bit is one fingered device (16, 8, 4, 2 and 1 fingers) whose
  extraction merges back into the schematic's parallel units, with a poly
  strap over every finger and a metal1 strap over every contact column; the
  smallest bits stand next to the cross pair, and the B bank mirrors the A
  bank.
- Sources and drains drop on metal2 to the channel below their row and gates
  to the channel above, onto metal3 tracks; metal4 trunks join a net's
  tracks. The right half mirrors the left: devices right of the axis are
  flipped, partners' trunks stand at -x and +x, each half channel orders its
  tracks symmetrically about one shared net and takes that order or its
  reverse so that partners' summed drop lengths stay equal, the shared
  switching nets' trunks stand next to the axis, and the pair's common source
  has twin trunks.

The comparator configuration's run on commit 7fd1002 with the resolve bench of
the commit after it (``signoff run signoff/comparator.toml``): no DRC
violation, LVS match, 459.9 fF of wiring, 6204 um2, resolve 84.2 ns at 0.45 V
and 70.0 ns at 0 V common mode (ss_cold, limit 200 ns), and the layout fault
caught by LVS.

Routing channels carried most of the wiring
   The first cut (the script of commit 0011dec with its trunks mirrored
   beside the block and its DAC units interleaved; each device in its own
   guard ring) extracted 932 fF of wiring, 95 fF on regen_a and 105 fF on
   regen_b, and its resolve run at ss_cold, 0.45 V gave 164 ns against
   46.9 ns on the schematic with wire-load estimates (single-bench run on a
   working copy). The ten to twenty tracks of each channel and trunks the
   height of the block set most of it, not the devices. Bare devices,
   trunks near the middle of their nets' tracks, fingered DAC bits beside the
   cross pair and the logic rows at the bottom brought the wiring to 460 fF
   and the regeneration nodes to about 47 fF each.

Unequal wiring moved the threshold
   Drawings on the way, mirrored in part, put the code-8 thresholds at tt,
   0.2 V up to about 8 mV off centre (+15.66 and +0.97 mV), and one of them
   kicked the held inputs by 7.3 mV per decision at ss, 0 C. The wiring alone
   did it: on one such drawing (+14.34 and -0.28 mV) the same extracted
   devices without their wiring gave +12.78 and -12.78 mV. Removing one group
   of nets' wiring at a time in a two-threshold copy of the resolve bench
   (tt, 0.2 V) showed where its offset came from: the detectors' and flags'
   nets 5.4 mV of it, the regeneration nodes 4.4 mV and the tail gate
   3.3 mV. Causes: shared
   switching nets (tail_n, drain_reset, common) had their single trunks on
   one side, so their tracks ran alongside one half only; b nets' tracks
   stood farther from their rows than a nets', so their drops were longer;
   the right-hand hold capacitors and transistors were not flipped. The
   mirrored drawing above gives +7.59 and -7.41 mV (offset +0.09 mV) at tt,
   0.2 V and +3.16 and -1.97 mV at ss_cold, 0.45 V, with 0.4 mV of kick on
   the held inputs per decision and 1.1 to 3.4 uV of drift per decision into
   a rectifier-like source (single-bench resolve runs on commit 7fd1002).

The wiring dilutes the DAC
   Each DAC unit moves the regeneration node's capacitance by as much as on
   the schematic, but the node now carries about 47 fF more, so a code step
   moves the threshold less. At tt, 0.2 V code 31 sits at
   28.6 mV against 48.2 mV for the same devices without wiring; at ss_cold,
   0.45 V code 8 gives 3.16 mV against 4.16 mV on the schematic with wire
   estimates, so the dac_polarity rows (at least 4 mV) now miss there and
   stand on pending. The DAC units need resizing against the extracted load,
   together with the code-8 threshold band that the threshold rows already
   miss.

Power over its limit with the drawn comparator
   The power bench at tt gives 49.0 nW with the drawn comparator (commit
   7fd1002; 36.9 nW for the drawn devices of an earlier drawing without their
   wiring)
   against 40 nW. Removing one group's wiring at a time from the extraction
   (power bench at tt on a working copy that gave 48.1 nW) cut the figure by
   5.9 nW for the tail gate, tail_p, drain_reset and the tail-gate stack
   together (3.6 nW of it drain_reset, 2.7 nW tail_p), 2.3 nW for the
   regeneration nodes, 1.8 nW for the drains and the common source, 1.5 nW
   for the detector and flag nets and 0.9 nW for the clock nets. The slow
   nets dominate: the release chain's L = 1 um inverters and the L = 3 um
   tail-gate stack were sized for a few femtofarads of wire, and with the
   drawn 13 to 22 fF the delay from the tail gate to the drain resets' release
   grows from 2.6 to 6.1 ns, while the tail already conducts into the drain
   resets. Three layout attempts, each a single power run at tt on a working
   copy: one fingered device per DAC bit and each trunk at its net's middle
   (530 fF of wiring), 51.4 nW; bare devices with a guard ring only at each
   row's ends (514 fF), 51.9 nW; logic rows at the bottom, the DAC beside the
   cross pair, 1 um channel margins and a strap per DAC bit (439 fF),
   47.4 nW (the mirroring then cost 1.6 nW).
   Resizing the release chain on a partly mirrored drawing (47.8 nW),
   outside the repository: the first release inverter at L = 0.5 um, 46.3 nW; both at
   L = 0.5 um, 46.1 nW; both at L = 0.35 um, 45.4 nW; both at L = 0.5 um with
   the tail-gate stack at L = 1.5 um, 45.1 nW (delay 2.8 ns).
   None was kept, because none meets the row and each moves the tail
   turn-on that the overstress fix set. The row stays pending: the block
   needs a hand-drawn core with shared diffusions and local metal1 for the
   slow nets, or a release chain and tail gate that do not depend on their
   load.

Slips in drawing the fingered and flipped devices
   Four slips met while drawing, each found by the check named. The drops
   of the first fingered DAC devices assumed the single finger's contact
   pitch (0.44 um for L = 0.15 um), where the generator puts fingers at
   L + 0.33 um: 344 Magic DRC errors (metal1 spacing and area); the drops
   now use that pitch. The finger loop reused the row's running position as
   its variable, so the devices after a fingered one overlapped it (1160
   errors); it has its own variable now. The
   generator contacts alternate fingers' gates at the top and the bottom
   and joins neither side, so half the fingers floated; a poly strap over the
   diffusion ties every finger to the top contacts (LVS match). Flipping the
   devices right of the axis moved a fingered device's top contacts to the
   other fingers, so its gate drop landed on no contact (LVS: 42 nets against
   38); the drop and the metal1 patches now mirror with the device. Tracks
   of 0.3 um at a 0.7 um pitch failed met3.1, met3.2 and met3.4 around the
   via2 pads (2844 errors), so the tracks stay 0.4 um wide at 0.8 um.

A 915 MHz burst set WAKE_A at ss, 0 C, 1.5 V
   In the sign-off runs of commits 477bcd1 and c0e4b95 the wake B bench at
   ss_cold, 1.5 V set WAKE_A at the A decision 9.8 us into the burst, with
   INA minus INB held at -2.99 mV and 117 mV common mode (only_b). The
   schematic with wire estimates held -3.30 mV there and woke nothing (run
   of commit 61c0010). The resolve bench puts the drawn comparator's code-8
   A threshold at +5.09 mV (0 V) and +4.22 mV (0.2 V common mode) at
   ss_cold, so inside the receiver the A test won about 7 mV below the
   bench's threshold. Cause: not found yet; the receiver's code select
   drives the DAC through weaker gates than the bench's drivers and its mux
   switches on the held inputs, and either may lower the threshold, but
   neither was run apart. The diluted DAC step took the margin that had
   hidden it (+10.3 mV at 0 V on the schematic). The cause was found later:
   the rf ripple held at the switch's opening (Input mux, RF ripple on the
   held inputs woke the other band).

The power row no longer sees the tail fault
   The planted fault ``tail_on_in_reset`` aimed at the power row, which now
   fails without it. Under the fault the comparator raises no flag at 1 mV
   beyond its threshold, and the resolve bench printed no delay then, so the
   resolve row read "not measured". The bench now takes the whole 500 ns
   high half as the delay of a test that raises no flag, and the fault aims
   at the resolve row (500 ns against 200 ns in a single-bench run of the
   faulted copy). Its build remakes the layout, because the drawing takes its
   nets from the schematic.

Input mux
---------

RF ripple on the held inputs woke the other band
   A 100 mV 433 MHz burst set WAKE_B when the B test decided 0.4 us into it,
   after a low half with the sampling switch closed (early_decision bench,
   ``signoff sim`` at tt, ss_cold and ff_hot, 1.5 V, six rf phases of the
   burst start in each band, on the circuits of commit a7b3b37). WAKE_B set
   at one phase at tt, with INA minus INB held at -5.99 mV when the switch
   opened, and at two at ff, 70 C (-5.51 and -5.80 mV). Over the last
   0.1 us before the edge the held difference swung from -6.3 to +7.1 mV at
   tt and from -6.9 to +9.4 mV at ff, 70 C, while the rectified difference
   was still under 0.5 mV. At ss, 0 C (-4.93 to +5.33 mV) and at 915 MHz (at most
   6.3 mV in magnitude) no phase set the wrong wake.

   Cause: the rectifier's output storage was the smallest MIM unit, the top
   diode (W = 30 um) couples its driven node onto the output, and the
   sampling switch passed that ripple to the hold capacitors with nothing
   to filter it. The comparator decides on the value held at the rising
   edge, and nothing on the chip sets the rf phase of that edge. The wake
   benches could not show it: the other test decides 9.8 us into their
   burst, a 100 kHz period holds a whole number of rf cycles, so every
   decision samples the same phase, the rf was stepped on three breakpoints
   a cycle with truncation control off, and the held difference was read as
   a 0.1 us average.

   Fix: a res_high_po_0p35 of l = 300 um (about 300 kohm) between the
   source select and each sampling switch. Against the 90 fF of hold
   capacitors and comparator gates it is a 30 ns pole, 82 times down at
   433 MHz and 176 times at 915 MHz (one-off AC run of the mux and the
   extracted comparator, tt, clock low, 0.23 V). It sits behind the select,
   so calibration sees the same path as use.

   The filter alone cost the rectifier a third of its output. The hold
   capacitors, seen through the closed switch, had held down the ripple that
   the top diode couples onto the output. Behind the filter the 10 fF
   output kept the ripple that it used to carry only while the switch was
   open, the top stage lost drive, and RECT_A minus
   RECT_B 10 us into a 100 mV burst fell from 12.30 to 7.73 mV (the model
   bench's 100 mV deck, switch closed, tt). The listening wake A bench with
   that storage held 1.67 mV at tt, 1.8 V and 11.16 mV at ff, 70 C, 1.5 V
   (``signoff sim``), against 3.12 and 15.25 mV in the sign-off run of
   commit 8178e41. One-off runs of the model bench's 100 mV deck at tt on
   the circuits of commit 7d29089, with each output storage in turn and, in
   the last row, the mux of commit a7b3b37, gave:

   .. list-table::
      :header-rows: 1

      * - Output storage
        - RECT_A minus RECT_B at 10 us
      * - 2 um by 2 um MIM, about 10 fF
        - 7.73 mV
      * - 5 um by 5 um, about 55 fF
        - 9.69 mV
      * - 7 um by 7 um, about 105 fF
        - 9.85 mV
      * - 10 um by 10 um, about 210 fF
        - 8.83 mV
      * - 7 um by 7 um without the filter
        - 10.85 mV

   The storage is now the 7 um by 7 um unit. The rest of the loss is the
   charge that the storage takes on top of the hold capacitors', and it is
   smaller in the receiver, where the old output lost its storage whenever
   the switch was open: the listening wake A bench holds 2.80 mV at tt,
   1.8 V and 15.47 mV at ff, 70 C, 1.5 V (``signoff sim`` on the circuits of
   commit 7d29089).

   After the fix the early decision bench sets no wrong wake in its 36 runs,
   and the held difference lies between -0.98 and +1.19 mV, with the sign
   of the burst's own band at ff, 70 C (``signoff sim`` at the three
   corners on the circuits of commit 7d29089). The wake B bench at ss, 0 C,
   1.5 V now holds -1.24 mV at the A decision instead of -2.99 mV and sets
   no WAKE_A, so the only_b miss was the same ripple.

   From rest the larger output load costs more. The transmit-then-listen
   case holds 1.06 mV at the first decision after the transmitter and
   5.02 mV without it at tt, 22.1 and 22.0 mV at ff, 70 C (``make
   transmit-listen`` on commit 64ecbed), against 6.12, 9.96, 30.40 and
   30.31 mV in the table under Transmit, then listen. A tank still ringing
   when RXEN rises now leaves RECT_A at 42 mV, 20 mV above RECT_B, and
   23.5 mV at the first decision at tt, against 186, 203 and 210 mV (a
   one-off copy of the bench with the transmitter stopping as RXEN rises,
   commit 64ecbed).

A storage held stiff took the overstress row past its limit at ss, 0 C
   With the 7 um storage on VSS, the overstress bench at ss, 0 C (915 MHz,
   2 V peak, RXEN low) reached 1.9763 V against 1.9498 V before (sign-off
   run of commit 801f0fa). In the transmitter's first cycles the top stage's
   coupled node dipped to -0.728 V while its shunt gate sat at 1.248 V. The
   hold capacitors used to hang on the output through the closed switches,
   a damped load, and a stiff one deepens the dip. One-off runs of that case
   on the circuits of commit 7d29089 with the storage changed, and the
   model bench's 100 mV deck at tt for the rectified output at 10 us:

   .. list-table::
      :header-rows: 1

      * - Output storage
        - Largest device voltage
        - RECT_A minus RECT_B at 10 us
      * - none beyond the 2 um unit
        - 1.9505 V
        - 7.73 mV
      * - 4, 5 and 10 um on VSS
        - 1.9596, 1.9650 and 1.9926 V
        -
      * - 7 um on VSS
        - 1.9763 V
        - 9.85 mV
      * - 7 um behind 6, 8 and 12 um of res_high_po_0p35
        - 1.9496, 1.9484 and 1.9474 V
        - 8.62, 8.14 mV and less
      * - 7 um, bottom plate switched to VSS by RXEN, 8 um of
          res_high_po_0p35 with RXEN low
        - 1.9490 V
        - 9.86 mV

   A series resistor damps the dip but costs the rectified output as much
   as the storage gains. The storage's bottom plate is therefore switched
   to VSS by RXEN (nfet, W = 1 um) and reaches VSS through about 9 kohm
   while RXEN is low. ``signoff sim`` of the overstress bench on commit
   64ecbed gives 1.949 V at ss, 0 C and 2.3965 V at ff, 70 C, where the row
   was already missed; the last row of the table comes from that run and
   the model bench at tt on the same circuits.

   In the sign-off run of commit 579947c the early decision bench sets no
   wrong wake in its 36 runs (held -0.97 to +1.20 mV), the wake benches set
   none at any corner (+0.06 and -0.37 mV held at the other test's decision
   at ss, 0 C, 1.5 V, for 433 and 915 MHz), and the listening receiver holds
   2.78 and 2.40 mV at tt, 1.8 V and 15.43 and 15.89 mV at ff, 70 C, 1.5 V,
   against 3.12, 0.79, 15.25 and 12.57 mV in the sign-off run of commit
   8178e41. The filter resistors and the storage's switch and resistor draw
   mismatch of their own, so the mismatch samples of the trim and idle
   benches moved: trim_a and trim_wake_a now hold at all 30 samples, and
   trim_b misses at sample 4 instead of sample 30.

The held value needs the ripple resolved at the switch's opening
   With the ripple present, the held value followed the timing of the
   clock edge: at tt the ripple's slope is about 18 mV/ns, so picoseconds
   of edge timing moved the held value by 0.1 mV between trtol = 7 and
   trtol = 50 (the early decision bench at tt on the circuits of commit
   a7b3b37). After the fix, halving the step (trtol = 50 against 6.25)
   moved it by 0.006 mV at tt and 0.004 mV at ff, 70 C at 433 MHz, and by
   0.021 mV at ff, 70 C and 0.024 mV at ss, 0 C at 915 MHz (one-off reruns
   of the bench's decks on the circuits of commit 7d29089). The bench keeps
   trtol = 50, 25 to 30 points per rf period, about a minute of CPU a run.

Input clamp
-----------

Two stacked diodes let the swing through
   The first clamp had two diode-connected nfet_01v8_lvt in series each way.
   The tank's source impedance at resonance is only about 43 ohm, and the
   stack conducts near the peaks alone, so a source that gives 2 V peak
   unclamped still drove the tank node to 1.47 to 1.59 V peak with
   W = 100 um and 1.37 to 1.52 V with W = 400 um (ss, 0 C and ff, 70 C,
   both bands). One diode each way conducts over more of the cycle. The
   results below are one-off kit runs of the tank model and the two clamps
   alone, 150 ns at each band, highest peak of the two bands.

   .. list-table::
      :header-rows: 1

      * - Clamp, each way
        - 1 V source, ss, 0 C
        - 1 V source, ff, 70 C
        - 2 V source, ss, 0 C
        - 2 V source, ff, 70 C
      * - two lvt diodes, W = 100 um
        - 0.96 V
        - 0.93 V
        - 1.59 V
        - 1.50 V
      * - two lvt diodes, W = 400 um
        - 0.96 V
        - 0.91 V
        - 1.52 V
        - 1.37 V
      * - one lvt diode, W = 400 um
        - 0.76 V
        - 0.66 V
        - 0.91 V
        - 0.79 V
      * - one nfet_01v8 diode, W = 400 um
        - 0.80 V
        - 0.73 V
        - 0.99 V
        - 0.90 V

   The clamp is one nfet_01v8 diode each way, W = 400 um in eight
   fingers. The lvt diode holds about 0.1 V lower, but the standard
   threshold keeps more margin at the 100 mV wake level.

Clamp load at the wake level
   At 100 mV peak each clamp adds 0.79 to 0.92 pF to its tank node, almost
   all of its current is capacitive, and the in-phase part is a few percent
   of the tank's own loss current (100 mV over 310 ohm at 433 MHz and
   366 ohm at 915 MHz), so the loaded Q falls by about that much. The
   in-phase part rises with frequency, and more at ss than at ff, so it
   comes from the resistance in series with the device capacitance and not
   from conduction. Figures from ``signoff sim signoff/olowur.toml
   input_clamp --corner tt,ss_cold,ff_hot``, with both rectifiers enabled on
   the tank nodes:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Capacitance
        - Current at 433 MHz, peak / in phase
        - Current at 915 MHz, peak / in phase
      * - tt
        - 0.86 pF
        - 234 / 4.1 uA (1.3%)
        - 495 / 18.1 uA (6.6%)
      * - ss_cold
        - 0.92 pF
        - 251 / 5.1 uA (1.6%)
        - 530 / 22.3 uA (8.2%)
      * - ff_hot
        - 0.79 pF
        - 217 / 3.2 uA (1.0%)
        - 457 / 14.0 uA (5.1%)

   The tank model takes 0.98 pF out of each tank's capacitance
   (``tank_cload``, the clamp at tt and the rectifier), which puts the
   loaded resonance at 433.3 and 916.4 MHz at tt (one-off AC runs of one
   tank at a time with its clamp and rectifier).

Crossed corners
---------------

corners/crossed.toml crosses the transistor corner with the opposite supply,
temperature and passives: ss_hot (ss, 1.95 V, 70 C, resistors and capacitors
low), ff_cold (ff, 1.5 V, 0 C, high), sf_cold and fs_cold (1.5 V, 0 C, high).
``make crossed`` ran each block's shortest bench once at each of them on
commit 4117485, outside CI, with no mismatch. The resolve bench ran at 0,
0.2 and 0.45 V common mode.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
   * - power
     - 56.7 nW
     - 27.5 nW
     - 11.3 nW
     - 101 nW
   * - blocks
     - no false wake, no double toggle
     - no false wake, no double toggle
     - no false wake, no double toggle
     - no false wake, no double toggle
   * - reenable
     - WAKE_A set at the start, no wake after RXEN returns
     - as ss_hot
     - as ss_hot
     - as ss_hot
   * - rectifier_idle, wells and outputs at rest
     - 0.297 V, 260 mV
     - 0.475 V, 225 mV
     - 0.184 V, 14 mV
     - 0.515 V, 375 mV
   * - resolve, slowest decision
     - 24.8 ns
     - 30.7 ns
     - 44.2 ns
     - 31.9 ns
   * - resolve, code-8 A threshold at 0, 0.2 and 0.45 V
     - 20.0, 14.5, 9.3 mV
     - 13.9, 9.3, 5.5 mV
     - 11.4, 6.6, 3.2 mV
     - 15.1, 10.3, 6.4 mV

No block stopped working at a crossed corner, and the outputs at rest stay
inside the comparator's 0 to 0.45 V. Two figures fail there. The code-8
threshold leaves the 12.8 to 19.2 mV band of the threshold rows at every
crossed corner, as it does at the locked corners, so the single-stack
comparator's threshold spreads with process and temperature as well as with
common mode; it stands with the pending threshold rows. The supply power,
whose limit applies at tt, reaches 101 nW at fs_cold and 57 nW at ss_hot,
because the off-pfet well bias and the junctions it feeds spread with process
and temperature; the bias needs a current that does not spread (pending row
rectifier_idle_offset has the same cause).

The comparator with 24 um2 cross pfets (commit 5fccb91) ran the resolve and
power benches again at the four crossed corners (``signoff sim
corners/crossed.toml``, outside CI). The other rows of the table are
unchanged by it and were not run again.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
   * - power
     - 58.7 nW
     - 28.8 nW
     - 12.3 nW
     - 102.9 nW
   * - resolve, slowest decision
     - 21.1 ns
     - 27.4 ns
     - 37.2 ns
     - 29.8 ns
   * - resolve, code-8 A threshold at 0, 0.2 and 0.45 V
     - 17.4, 13.5, 9.9 mV
     - 12.0, 8.7, 5.9 mV
     - 8.4, 5.6, 3.3 mV
     - 13.3, 9.8, 6.9 mV

Every decision stays within 40 ns, and the threshold still leaves its band
at every crossed corner.

Two more crossed corners were added, ff, 70 C, 1.5 V (ff_hot_low) and ss,
0 C, 1.95 V (ss_cold_high). ``make crossed`` ran all six on the circuits of
commit 61c0010, with the comparator's delayed drain release, outside CI.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
     - ff_hot_low
     - ss_cold_high
   * - power
     - 62.1 nW
     - 30.6 nW
     - 14.2 nW
     - 104.6 nW
     - 1396 nW
     - 28.1 nW
   * - blocks, false wakes
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - blocks, double toggles
     - 0
     - 0
     - 0
     - 0
     - 0
     - 2, slow-edge divider
   * - reenable
     - WAKE_A set at the start, no wake after RXEN returns
     - as ss_hot
     - as ss_hot
     - as ss_hot
     - as ss_hot
     - as ss_hot
   * - rectifier_idle, wells and outputs at rest
     - 0.297 V, 260 mV
     - 0.475 V, 225 mV
     - 0.184 V, 14 mV
     - 0.532 V, 357 mV
     - 0.452 V, 354 mV
     - 0.299 V, 195 mV
   * - resolve, slowest decision
     - 26.4 ns
     - 34.1 ns
     - 46.7 ns
     - 36.8 ns
     - 38.6 ns
     - 21.8 ns
   * - resolve, code-8 A threshold at 0, 0.2 and 0.45 V
     - 19.2, 14.5, 10.4 mV
     - 13.1, 9.3, 6.1 mV
     - 9.0, 5.8, 3.3 mV
     - 14.6, 10.5, 7.1 mV
     - 14.9, 11.0, 7.5 mV
     - 18.1, 13.0, 8.8 mV

Three things failed there. At ss, 0 C, 1.95 V the second phase divider of
the blocks bench, which is driven by a clock with slow edges, toggled twice
on two edges, so its edges no longer match the fast divider's
(slow_edges_match 0). The divider driven by the sharp clock, the wake path
and the enable sequences stayed right. The clock input's hysteresis does not
square a slow edge at the highest supply and lowest temperature, which is
the failure met before at ss, 0 C (Divider double-toggled on a slow clock
edge). It is not mended yet and stands on the pending list as
crossed_slow_clock. Second, the supply power, whose limit applies at tt
only, reaches 1.40 uW at ff, 70 C, 1.5 V, and a single-bench run of the
power bench at the locked ff_hot corner read 2.34 uW at 1.95 V, the same as
on commit f5bb400 before the comparator change (2.34 uW). Third, the code-8
threshold leaves its band as at every corner.

Comparator
----------

Untrimmed offset too wide for the one-sided DAC
   At ss, 0 C the untrimmed A offsets of the 30 mismatch samples spread
   from -13 to +25 mV, 10.4 mV sigma against the plan's 4 mV. At sample 26
   even code 0 puts the A threshold at 25 mV, and the trimmed error is
   9.1 mV; three samples miss the A row and one the B row (``signoff sim
   signoff/olowur.toml trim --corner ss_cold``, seeds 1 to 30). The latch and reset
   switches were enlarged for tt; at ss, 0 C the input pair is in weak
   inversion and passes less of the latch mismatch, but the offset is still
   wider than the plan. A larger latch or a two-sided DAC was expected to
   fix it. The runs below showed that the cross pfets set it instead.

   With the 51 fF hold capacitors the A offset was still 8.7 mV sigma and
   three samples missed trim_a (sign-off run of commit 1cc462d). One-off
   runs then measured the offset alone on a copy of the resolve bench's
   fixture: codes at 0, 0.1 V common mode, a ten-step search of INA minus
   INB to 0.13 mV, 30 mismatch samples at ss, 0 C (``signoff sim`` with
   ``--corner ss_cold``, netlists of commit 57c4db1 with each change, each
   about half a minute of CPU a sample). The figure is the standard deviation over
   the samples, with the extremes.

   .. list-table::
      :header-rows: 1

      * - Change
        - Offset sigma
        - Extremes
      * - none
        - 8.52 mV
        - -21.7 and +16.1 mV
      * - latch nfets W = 4, L = 1 um (4 um2)
        - 8.71 mV
        - -22.6 and +16.1 mV
      * - reset switches L = 2 um
        - 7.81 mV
        - -20.1 and +14.7 mV
      * - input devices W = 8, L = 2 um (32 um2 a side)
        - 9.47 mV
        - -24.3 and +18.2 mV
      * - cross pfets W = 8, L = 2 um (16 um2)
        - 4.71 mV
        - -11.9 and +8.1 mV
      * - cross pfets W = 16, L = 2 um (32 um2)
        - 2.89 mV
        - -6.6 and +4.8 mV
      * - cross pfets W = 12, L = 2 um, fixed load 10 um2
        - 3.16 mV
        - -7.3 and +5.4 mV

   The cross-coupled pfets, in series with the input pair and carrying its
   current while the latch integrates, set most of the offset at ss, 0 C.
   Their larger gates load the regeneration nodes, so the fixed load was cut
   to keep the code-8 threshold near its old value. At 0.1 V common mode the
   code-8 threshold is now 8.0, 13.3 and 16.5 mV at ss_cold, tt and ff_hot,
   against 9.9 and 14.5 mV before at ss_cold and tt (resolve bench, one-off
   runs at 0.1 V on commit 57c4db1 with and without the change). With no fixed load and 32 um2 cross pfets it was 10.7 and
   21.3 mV at ss_cold and tt, too high at tt for the wake rows. The
   comparator now has 24 um2 cross pfets and a 10 um2 fixed load per node.
   It draws 848 fC from the supply per decision at tt against 756 fC before,
   and decides in 30 ns at ss, 0 C and 0.1 V.

Input gates bootstrapped by the tail
   The held inputs floated during the high half with only the pair's own
   gate capacitance, and the tail turned on at the same edge that opened the
   sampling switch. The gates rose by about 0.8 V within 1 ns, the held
   difference fell from 16 to 6 mV and swung by 50 mV with the regeneration
   kick, and untrimmed offsets of -31 and -42 mV at tt needed a negative B
   code. The tail now turns on two slow inverter delays after CK rises,
   through a NAND with the delayed clock, and each input has 204 fF of MIM
   hold capacitance in the common centroid. Trim errors at tt fell to
   0.3 to 0.8 mV on two samples.

Latch mismatch reached the input at tt
   With the pair strongly inverted at tt, mismatch of the latch, cross pair
   and reset switches reached the input almost undivided (+20 mV offsets of
   one sign). The cross pfets are now W = 4, L = 2 um, the latch nfets
   W = 2, L = 0.5 um and the reset switches L = 0.5 um. The fixed load was
   retuned to 21 um2 to keep 2 mV per code at 0.1 V.

DAC step depends on the input common mode
   With the hold capacitors, the code-8 threshold at ss, 0 C is 13.0 mV at
   0 V common mode and 3.6 mV at 0.45 V (resolve bench). The tail switch
   pulls the common source to within about 30 mV of VDD, so the input pair is
   in triode while the latch decides, and its gain follows VDD minus the input
   level. That ratio alone is about 1.9 between 0 and 0.45 V at ss, 0 C, and
   the 20% band allows 1.5. One-off runs of single-stack variants at ss, 0 C,
   code 8, 0 and 0.45 V, none of which holds the band:

   .. list-table::
      :header-rows: 1

      * - Variant
        - 0 V
        - 0.45 V
      * - first cut
        - 13.4 mV
        - 3.7 mV
      * - cross pfet bodies on their sources
        - 14.1 mV
        - 4.0 mV
      * - one hold unit per input
        - 13.2 mV
        - 3.8 mV
      * - long tail, 16 um2 pair at L = 1 um (code 1)
        - 154 mV
        - 0.9 mV

   A double-tail latch (an integrating pair with its own tail, then a latch
   with a second tail) held the code-8 threshold between 14.0 and 14.7 mV at
   ss, 0 C and between 15.0 and 18.3 mV at the other corners over 0 to
   0.45 V, decided in 134 ns at ss, 0 C, and left the offset at about 8 mV
   sigma (14 one-off seeds), because its first stage gains only about 1.3
   before the latch trips. It is not used, because the specification names a
   StrongARM comparator. The threshold rows over common mode (threshold_a,
   threshold_b) stay pending.

   The larger cross pfets of the offset fix (24 um2 each, fixed load
   10 um2) narrowed the spread a little. At code 8 the A threshold is now
   +9.6, +6.6 and +4.2 mV at 0, 0.2 and 0.45 V at ss_cold, +15.2, +11.5 and
   +8.3 mV at tt, and +18.3, +14.7 and +11.3 mV at ff_hot (sign-off run of
   commit 5fccb91). Six of the nine points are outside
   the band. At 0.45 V, ss_cold the step now clears the 4 mV sign check of
   the dac_polarity rows (4.16 mV).

A differential probe voided a resolve run
   ``meas ... find v(ina,inb)`` gives 'no such vector' in ngspice, and the
   sign-off voids a run with any error (resolve bench, ss, 0 C). The kick
   measure now reads the A and B measures apart and takes their difference.

DEC latch metastable at the operating point
   The NOR latch solved at 0.74 V and drew 3 uA. The resolve bench starts
   it with ``.ic`` at 0, and the whole-circuit benches start from RXEN low.

Held inputs rang in trapezoidal integration
   The held inputs alternated by 0.15 mV in the low half. The resolve bench
   uses gear integration with reltol = 1e-4; thresholds then agree with
   reltol = 1e-5 within 0.2 mV.

Flags not skewed at ss
   The first detector tripped at 0.62 V high and 0.65 V low at ss, so two
   nodes together near 0.63 V could raise a flag. An lvt pfet against a
   long-channel nfet now puts the trip points at about 0.6 and 0.4 of VDD.

Short lvt pfets leak in the high half
   The cross pair and detector pfets at L = 0.35 um leaked 3.4 nA/um at tt
   and 270 nA/um at ff, 70 C, and the leak through the winning input device
   kicked the held differential by about 2 mV. They are now L = 1 um.

Slow decision at ss, 0 C with 0.45 V common mode
   Input halves of W = 2, L = 4 took 81 to 93 ns. Halves of W = 4, L = 2
   keep 16 um2 per input and take 30 to 40 ns.

Detector crowbar current
   The first detector cost 90 fC per decision. Longer devices and the faster
   pair cut it to 20 to 35 fC.

MSB step shrinks with weak bit drivers
   With a 0.42/0.35 um pull-up on each bit, the 15-to-16 step was 1.69 mV:
   the bit line moves during the fast initial ramp. DA4 and DB4 need a
   pull-up of about W/L = 6.

Logic
-----

Divider double-toggled on a slow clock edge
   With 5 ns CLK edges through 2 kohm the toggle flop's master and slave
   took their clocks from one inverter, both gates conducted briefly, and
   PHASE toggled twice on every falling edge (trim bench, tt). CLK now goes
   through a Schmitt trigger, and every flop runs on two non-overlapping
   clock pairs. The block bench drives a second divider with 20 ns edges
   through 10 kohm and counts double toggles (0 at every corner).

Toggle flop skipped an edge at ff, 70 C
   At default reltol the simulator took 0.4 ns steps through a 50 ps flop
   transition and settled in the wrong state. The block bench uses gear and
   reltol = 1e-4.

A pfet bin leaks at ss
   pfet_01v8_hvt at W = 0.42 um and L = 0.25 to 0.5 um falls in a bin with
   negative Dsub and Pclm at ss, and leaks 20 nA to 5 uA when off (the sign-off
   sets ng_nomodcheck, which hides the model check). Static pull-ups use
   L = 0.6 um.

Co-simulation cannot restart
   ivlng reports mismatched input counts on any second analysis, after
   alter, reset or alterparam. The trim bench runs one transient, pauses it
   with ``stop when``, changes the tester's sources with ``alter`` and
   resumes.

No reset edge at time 0 in co-simulation
   ivlng sets every input to 0 before time 0, so a TEST that starts low
   never resets the sequencer. The simulation wrapper holds reset released
   for 10 ns first; the synthesised design has no initial block.

Time reversal in the Icarus shim
   With a 1 ps time precision, a rollback of 1.4 ps in ngspice voided the
   run. Both modules use ``timescale 1ns/1ns``.

Unwanted wake before TEST
   When TEST rose after two enabled decisions, the comparator had already
   set WAKE_A. In A-first samples TEST rises 1 us after RXEN, and in B-first
   samples the one enabled A decision before TEST has code 31 and the inputs
   50 mV towards B.

Model
-----

The model's block runs cost three times their share with the drawn comparator
   The model bench's first rectifier deck loaded the input mux with the
   extracted comparator, its clock held low so that the sampling switch
   stays closed. One 10.5 us run at 433 MHz took 691 s of CPU at tt
   (reltol = 1e-6, a step of 1/15 of the RF period, as in the rectifier
   bench), and three of them would not fit the sign-off's time. With its
   clock low the comparator is no more than its input capacitance, 88.4 fF
   at tt by an AC run on the extracted netlist, so each input now carries a
   6.5 um by 6.5 um cap_mim_m3_1 of the same value (88.4 fF at tt). The
   same 100 mV run then took 262 s and gave 12.30 mV of RECT_A minus RECT_B
   10 us into the burst against 12.24 mV with the comparator (one-off runs
   on the netlists of commit d7a431a).

A save list that hid the supply
   The comparator deck's first version saved only v(dec) before its
   operating point, so the supply that sets the decision level was not
   there to read and every bisection step compared against nothing. The
   deck now reads the supply from the operating point before it narrows
   the save list to v(dec).

Noise read as a square
   The first noise figures were 17 to 19 mV rms, because the deck took the
   square root of ``onoise_total``, which ngspice already gives in volts rms
   unless ``sqrnoise`` is set. The rectifier outputs carry 0.30 mV rms from
   1 Hz to 1 GHz at tt (model bench, sign-off run of commit 8178e41). A ``.save`` line in the deck also left the noise
   analysis without output ("no data saved"), so the deck names its saved
   nodes with ``save`` after the noise runs. The comparator fixture uses KLU,
   which ``.noise`` refuses, so its deck switches to ``option sparse`` for the
   noise run and back to KLU for the threshold searches.

The detector law needed a loss term
   With the coupling capacitors' divider measured by an AC run at rest
   (0.90 at tt), the plain diode-detector law, 2 x 4 stages x n Vt ln
   I0(k v / n Vt), meets the ratio of the 60 and 140 mV levels at an
   ideality of 1.43, but there it gives about 15 times the measured levels:
   the wells' forward junction current takes most of the rectified current.
   The law is therefore scaled by an efficiency, the share of the rectified
   current that reaches the output, 0.068 at tt (model bench, sign-off run
   of commit 8178e41).

Two-pole settling does not fit the law
   The rectifier's rise is S-shaped at the start (0.26 mV at 1 us, 0.82 mV
   at 2 us, 2.17 mV at 5 us and 3.86 mV at 10 us at 60 mV, tt, in the model
   bench of the sign-off run of commit 8178e41), because the
   four stages charge one after another. Two equal poles through the 5 and
   10 us levels follow it, but give steady levels 6.5 times apart between 60
   and 140 mV, above the square-law limit of 5.44 that the detector law can
   reach. One pole gives levels 4.0 times apart, which the law meets, and
   the model uses one pole with its time constant fitted at each amplitude
   (21.0 us at 60 mV and 8.5 us at 140 mV at tt). The model's 10 us level
   at 100 mV then lies 10.5% above the transistors' at tt (agreement row,
   limit 15%). Its 5 us level is 8.8% high, because one pole rises early.

No model at ss, 0 C
   At ss, 0 C the 60 mV run barely moves the outputs: RECT_A minus RECT_B
   is -0.04 mV 5 us into the burst and +0.02 mV at 10 us, so no settling
   can be fitted and the model bench stops with an error there (the model
   bench by ``signoff sim`` at ss_cold and ff_hot, as ``make model-corners``
   runs it, on the sources of commit 19bdb28). At ff, 70 C the model's 10 us level
   at 100 mV lies 0.26% below the transistors' (34.89 against 34.98 mV,
   ideality 5.1, efficiency 0.35), and at tt 10.5% above (13.60 against
   12.30 mV). The slow corner needs a law with a threshold below which the
   stack does not rise within a period, which the model does not have yet;
   the agreement row is read at tt.

The rectifier's rise with the larger output load
   With the 100 fF output storage and the mux's low-pass, the rectifier's
   rise starts later and bends less within 10 us (0.17 mV at 1 us, 0.54 mV
   at 2 us, 1.52 mV at 5 us and 2.88 mV at 10 us at 60 mV, tt, model bench
   on commit 64ecbed). On the circuits of commit 7d29089 the pole from the
   burst start through the 5 and 10 us levels gave 60 and 140 mV steady
   levels only 2.56 times apart, below the detector law's reach, and a pole
   through the 2, 5 and 10 us levels with a free start was tried instead
   (6.5% agreement there). On commit 64ecbed that fit put the levels 5.63
   times apart, beyond the law's square-law reach, while the pole from the
   burst start gives 3.02 (ideality 0.56) and 10.0% agreement (10.84
   against 9.86 mV, model bench at tt on commit bee9185), so the fit is the
   one from the burst start again. One-off runs of the 60 and 140 mV decks to 60.5 us
   on commit 64ecbed show why
   neither short fit is well conditioned: the levels reach 9.30 and
   59.95 mV at 60 us on a late pole of about 33 us at both amplitudes,
   towards about 11.2 and 68.8 mV, 6.1 times apart. The fitted ideality and
   efficiency therefore describe the first 10 us of the rise, not its
   steady state, and a corner or a circuit change that moves the 60 mV run
   a little can take the fit out of the law's reach.

The model starts from rest
   The model's rectifiers start each burst at their resting level and hold
   no memory of the listening state, in which the wells' junction current
   lifts the stack and takes the upper stages' forward bias. Its latency at
   tt (19.85 us from 70 mV up, ``make model-sweeps`` on commit 8178e41 with
   the fitted tt parameters) is therefore shorter than the transistors', whose wake
   benches meet the burst with a receiver that has listened.

Planted circuit fault in the rectifier bias
   The planted fault puts rectifier B's well feed on WELL_A, so WELL_B
   floats. The model bench on a copy with the fault (tt, commit 19bdb28's
   sources) gives 230 mV of RECT_A minus RECT_B at rest instead of 0 mV,
   and 37.5 mV 10 us into a 100 mV burst instead of 12.3 mV; the 60 and 140
   mV levels lie only 1.23 times apart, so the fit stops with an error. The
   reenable row catches it at tt: after RXEN returns, A's stack climbs with
   its biased well and the A test wins with no signal (``signoff sim``
   reenable at tt on a copy with the fault, wakes = 1). The model bench is
   the longest bench after the RF runs, so the sign-off aims the fault at
   the reenable row.

A kick on the rectifier outputs at ss, 0 C
   In the rectifier bench at ss, 0 C (``make rectifier-corners``, commit
   d7a431a), RECT_A minus RECT_B falls by about 7 mV at the comparator's
   rising edge 5 us after enable, before the burst has lifted either output,
   and returns at the falling edge. At tt the step is about 2.5 mV. The
   size matches the 7 mV by which the A test won below the resolve bench's
   threshold during the 915 MHz burst at ss, 1.5 V, 0 C (only_b), so the
   sampling switch's opening was taken for the likely cause of that wrong
   wake. The cause was the rf ripple held at the switch's opening (Input
   mux).

Sequencer flow
--------------

Figures printed as the bench's name
   A command bench prints ``setup_slack_ns = X``, and signoff adds the
   bench's name; a line printed as ``flow.setup_slack_ns`` is not read.

ABC's clock target
   The flow takes the first word after ``-period`` in the SDC as ABC's
   target in picoseconds, so a period written as a variable or in
   nanoseconds gave a wrong target. ``ABC_CLOCK_PERIOD_IN_PS`` is set in
   ``flow/config.mk``.

Where the final figures are
   ``6_finish.rpt`` gives only the worst setup slack. The worst hold slack
   over both corners is ``finish__timing__hold__ws`` in ``6_report.json``,
   and the route's violation count is ``detailedroute__route__drc_errors``
   in ``5_2_route.json`` (``5_route_drc.rpt`` is empty when routing is
   clean).

Scratch files outside the run folder
   The final report draws pictures through Qt even without a display, and
   KLayout makes ``~/.klayout``. The flow target points ``XDG_RUNTIME_DIR``,
   ``KLAYOUT_HOME`` and ``TMPDIR`` into ``build/flow`` and runs the flow's
   Makefile from there. The flow calls ``/usr/bin/time``, so CI installs
   Debian's time.

Logic bench
-----------

No reset edge at power-up in the model
   The sequencer resets on the falling edge of its reset input, and the
   circuit holds TEST low from power-up, so in Icarus the first calibration
   read unknown codes. The model gives the sequencer a reset edge at power-up.

Every result code of the search
   With about 1 mV per code at tt, wanted codes of 16 and above read 31 when
   the forced difference is 2 mV per code. The bench also forces the
   difference halfway between two of the model's thresholds, so that every
   result code 0 to 31 of each search is reached (219 cases, 0 failures in
   the sign-off run of commit 8178e41).

A forced difference on a threshold
   The tt parameters fitted on the circuits of commit 7d29089 put the
   code-6 A threshold at 0.1 V exactly on 6.000 mV (-0.375 mV offset and
   1.0625 mV a code), which the wanted-code-3 cases force. The bench's
   expected code compares the wanted difference, the model compares
   FORCE_A minus FORCE_B, and the last bit of rounding differs, so four
   cases read code 6 where the bench expected 5 (``make logic`` with that
   file in place of ``tests/cases/model_params_tt.txt``). The logic bench
   keeps the parameters of commit d7a431a, on which it has no such tie;
   the bench's expected code should take the forced difference as the model
   sees it, which is not changed yet.
