OLOWUR datasheet
================

OLOWUR is a dual-band wake-up receiver macro in SKY130. A burst at 433 MHz
sets WAKE_A and a burst at 915 MHz sets WAKE_B. Each band is detected by its
own tank and 4-stage rectifier, and one comparator weighs the two rectified
outputs against each other, so energy in both bands wakes nothing.

The rectifier diodes are diode-connected nfet_01v8_lvt (W = 30 um,
L = 0.35 um on the driven side) with 600 fF MIM coupling. All diodes of one
rectifier share an isolated p-well, which a junction-referenced bias holds
above VSS whenever the supply is up (0.30 V at tt with RXEN just raised in the
rectifier bench on commit d7a431a, up to 0.39 V after a long idle in the wake
benches of the sign-off run of commit 579947c), so that forward body bias lowers their
threshold. The bias is an off lvt pfet whose leakage the wells' own
junctions take, so it needs no start-up and draws about 15 nW at tt (8.1 nA
at 1.8 V in a one-off run of both rectifiers and the bias on commit 51c11aa). A wide
standard-vt diode each way on each tank node holds the largest inputs below
1 V peak.

Block diagram
-------------

::

          antenna (50 ohm, floating)
  TANK_A --+-- clamp -- rectifier A -- RECT_A --+
       [433 MHz]          | WELL_A              +- input mux -- INA, INB -- comparator -- wake latch -- WAKE_A
  VSS -----+        rectifier bias              |  and sampling             | (DACs, footer,              WAKE_B
       [915 MHz]          | WELL_B              |  switch                   |  decision latch)
  TANK_B --+-- clamp -- rectifier B -- RECT_B --+      |                    | DEC, DPHASE
                   FORCE_A, FORCE_B -------------------+                    |
     CLK, RXEN, TEST -- phase divider -- CK, PHASE, ENABLE       trim sequencer -- TRIM_OUT
     CODE_A, CODE_B -- code select -- DAC codes  <------------------ trial code

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - TANK_A
     - RF input
     - outer node of the 433 MHz tank; rectifier A sees TANK_A against VSS
   * - TANK_B
     - RF input
     - outer node of the 915 MHz tank; rectifier B sees TANK_B against VSS
   * - CLK
     - input
     - comparator clock, 10 to 100 kHz, full swing
   * - RXEN
     - input
     - receiver enable; low clears both wakes, stops the comparator and
       shunts the rectifiers
   * - CODE_A[4:0], CODE_B[4:0]
     - input
     - test thresholds, 2 mV per code at typical
   * - TEST
     - input
     - production test; selects the force pins and runs the trim search
   * - FORCE_A, FORCE_B
     - analog input
     - comparator inputs in test mode, 0 to 0.45 V; tied to VSS in use
   * - WAKE_A, WAKE_B
     - output
     - band decisions, held until RXEN falls
   * - TRIM_OUT
     - output
     - serial trim result, A code then B code, MSB first
   * - VDD, VSS
     - supply
     - 1.5 to 1.95 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.5 to 1.95 V
   * - Temperature
     - 0 to 70 C
   * - Largest input at a tank node
     - a source that would drive it to 1 V peak with RXEN high, or 2 V peak
       with RXEN low; the clamps hold the node to 0.75 to 1.00 V peak
       (overstress bench, sign-off run of commit 579947c)
   * - Clock
     - 10 to 100 kHz, full swing, with rise and fall times of at least 2 ns

RXEN must be low while the supply ramps. Every latch and flip-flop then
starts from its reset.

After the chip's own transmitter has driven the tanks, RXEN must stay low
until the tanks have rung down, at least 1 us. A tank that still rings when
RXEN rises charges one rectifier by about 42 mV at tt, 20 mV more than the
other, which the first test of that band takes as a wake (a one-off copy of
``benches/transmit_listen.spice`` with the transmitter stopping as RXEN
rises, commit 64ecbed). At tt the wells then need more than 10 us to recover
from the transmitter, and a burst in that time holds 1.06 mV at the first
decision against 5.02 mV without the transmitter (``make transmit-listen``
on commit 64ecbed).

Operation
---------

The comparator decides on each rising edge of CLK. PHASE toggles on each
falling edge, so the decisions alternate between an A test and a B test, and
the first decision after RXEN rises is an A test. In an A test the A bank
loads the regeneration node that rises when INA is above INB, so A must exceed
B by a step per code of CODE_A, specified at 2 mV; the drawn comparator gives
0.25 to 0.31 mV per code at ss, 0 C, 0.45 V and about 0.9 mV at tt, 0.2 V
(single-bench resolve runs on commit 7fd1002), because its wiring dilutes the
DAC. A win sets WAKE_A. The B test mirrors it with
CODE_B and WAKE_B. A wake is held until RXEN falls, and a wake can only be
set while the other is clear.

The input mux passes RECT_A and RECT_B, or FORCE_A and FORCE_B with TEST high.
A sampling switch behind it opens for the high half of the clock, so the
comparator decides on the value held at the rising edge. Ahead of each
switch a 300 kohm poly resistor and the 90 fF of hold capacitors and
comparator gates form a 30 ns low-pass, 82 times down at 433 MHz and 176
times at 915 MHz (AC run of the mux and the extracted comparator on commit
7d29089, tt), so the held value carries none of the rectifier outputs' RF
ripple, whatever the RF phase at the clock edge. Each rectifier output has
100 fF of storage of its own for that ripple.

Tester procedure
----------------

The tester trims each test's threshold to the wanted code (8 for the
specified 16 mV) at ss, 0 C as well as at typical. The clock runs at any
rate from 10 to 100 kHz; at 100 kHz the sequence takes 300 us.

1. Raise RXEN with TEST low, and wait for one clock period.
2. Force FORCE_A to 0.1 V plus 1 mV times the wanted code and FORCE_B to
   0.1 V minus 1 mV times the wanted code (108 mV and 92 mV for code 8), so
   that FORCE_A minus FORCE_B is 2 mV times the wanted code at 0.1 V of
   common mode. Let the levels settle within one clock period.
3. Raise TEST. The sequencer counts rising edges of CLK from the first one
   that sees TEST high. TEST may rise in either half of the clock.
4. Between the rising edges of clocks 10 and 11, swap the two forced levels
   (92 mV on FORCE_A and 108 mV on FORCE_B for code 8).
5. Read TRIM_OUT on the rising edges of clocks 21 to 30: the A code, MSB
   first, then the B code.
6. Lower TEST, write the two codes to CODE_A and CODE_B, and return FORCE_A
   and FORCE_B to VSS.

Each search keeps a bit while its test still wins, so it returns the highest
code whose threshold lies below the forced difference. No wake is set while
TEST is high. Lowering TEST resets the sequencer at any time, and a new
sequence then starts from step 2. With RXEN low the comparator clock stops,
so no decision is made and the codes read out are not valid.

Results
-------

Every figure below names its source: the extracted layout (the drawn
comparator extracted by Magic with its wiring capacitance, and the other
blocks as schematics with junction areas), the schematic alone, or the
real-number model. Unless a row says otherwise, it comes from the sign-off
run of commit 579947c (``bash .ci/run`` in a clean clone with an empty HOME).
Noise figures come from ``.noise`` at rest and are estimates, because
ngspice has no periodic noise analysis and its devices are silent in
transient.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Condition
     - Source
   * - Wake latency, 100 mV peak, each band
     - no crossing of 16 mV within the first period at any corner (held 2.78
       and 2.40 mV at tt, 1.8 V; 15.43 and 15.89 mV at ff, 1.5 V, 70 C; +0.06
       and -0.37 mV at ss, 1.5 V, 0 C), limit 30 us
     - receiver that has listened, 100 kHz, codes at 8
     - extracted layout
   * - Wake latency, 100 mV peak, from rest
     - 19.85 us, both bands (``make model-sweeps`` with the parameters of
       commit bee9185)
     - tt, 100 kHz, codes at 8, worst clock phase
     - model
   * - Wrong wake during a burst
     - none, with the other test deciding 9.8 us into the burst and, over six
       RF phases of the burst start, 0.4 us into it (held difference -0.97 to
       +1.20 mV there)
     - every corner, 1.5 V, both bands
     - extracted layout
   * - Wakes with RXEN low, 100 mV peak 433 MHz
     - none
     - every corner
     - extracted layout
   * - Wakes with equal 100 mV peak 433 MHz tones on both inputs
     - none over four decisions after 10 us
     - every corner, codes at 8
     - extracted layout
   * - Wakes after RXEN low for one period, from WAKE_A set and A 100 mV
       above B
     - none over four decisions
     - every corner
     - extracted layout
   * - Supply power
     - 49.04 nW (limit 40 nW; 37.4 nW on the schematic with estimated wire
       loads in the run of commit 61c0010)
     - tt, 1.8 V, 27 C, 10 kHz, RXEN high, TEST low, no RF
     - extracted layout and the sequencer's library leakage (0.357 nW)
   * - Comparator decision, 1 mV beyond threshold, code 31
     - 84.3 ns at 0.45 V, 70.1 ns at 0 V common mode (limit 200 ns)
     - ss, 1.5 V, 0 C
     - extracted layout
   * - Code-8 threshold of the A test
     - +5.09 mV at 0 V, +4.22 mV at 0.2 V, +3.16 mV at 0.45 V common mode (ss,
       0 C); +9.28 to +5.91 mV at tt; +11.22 to +7.59 mV at ff, 70 C
       (specified 16 mV within 20%)
     - 0, 0.2 and 0.45 V common mode
     - extracted layout
   * - Trimmed threshold error
     - within 3 mV at every sample for A (worst 2.43 mV) and at 29 of 30
       for B (worst 2.55 mV); sample 4 reaches code 31 at 12.49 mV, 3.51 mV
       short of the wanted threshold
     - ss, 1.5 V, 0 C, mismatch seeds 1 to 30, wanted code 8
     - extracted layout
   * - Idle RECT_A minus RECT_B over mismatch
     - 1.22 mV sigma at tt, 1.15 mV at ss, 0 C, 1.54 mV at ff, 1.95 V, 70 C
     - 30 samples
     - extracted layout
   * - Largest voltage across a device at the largest inputs
     - 1.9490 V at ss, 2.3965 V at ff (limit 1.95 V)
     - ss, 1.5 V, 0 C and ff, 1.95 V, 70 C
     - extracted layout
   * - RECT_A minus RECT_B 10 us into a 100 mV 433 MHz burst
     - 9.86 mV on transistors, 10.84 mV in the model (10.0%, limit 15%)
     - tt, outputs loaded by the input mux with the switch closed
     - schematic and model
   * - Rectifier output noise, RECT_A minus RECT_B
     - 0.234 mV rms, 1 Hz to 1 GHz (estimate)
     - tt, at rest, RXEN high
     - schematic, .noise
   * - Noise added by the input mux and hold capacitors
     - 0.289 mV rms, 1 Hz to 1 GHz (estimate)
     - tt, clock low, 0.1 V common mode
     - extracted layout, .noise
   * - False wakes in 100,000 decisions with no RF
     - 0 (estimate, under the two noise figures above)
     - tt, codes at 8, fixed seed
     - model
   * - Sequencer timing after routing
     - setup slack 20.83 ns, hold slack 0.22 ns, 0 route violations
     - 100 ns clock, ss_n40C_1v44 and ff_n40C_1v95 with a 5% derate
     - OpenROAD flow
   * - Sequencer bench
     - 0 failures in 219 cases; no unknown output after reset
     - Icarus, around the model
     - model

Unmet rows
----------

The rows below are not met in the sign-off run of commit 579947c, and each
stands on ``signoff/pending`` with its cause.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
   * - Wake latency (main_a_typical, main_b_typical, wake_a, wake_b)
     - at most 30 us
     - no crossing of 16 mV within the first period; 15.89 mV held at
       915 MHz, ff, 1.5 V, 70 C (on the schematic, run of commit 61c0010,
       wake A crossed there, 29.7 us); out of reach for this stack, with
       four recorded attempts each
   * - trim_b
     - within 3 mV at every sample
     - 3.51 mV at sample 4, which reaches code 31 short of the wanted
       threshold; 2.55 mV at the others
   * - power
     - at most 40 nW
     - 49.04 nW (37.4 nW on the schematic, run of commit 61c0010)
   * - threshold_a, threshold_b (project rows)
     - 12.8 to 19.2 mV
     - -13.28 mV (B, ff, 70 C, 0 V) within, the other points 1.97 to
       11.22 mV in magnitude
   * - dac_polarity_a, dac_polarity_b (project rows)
     - at least 4 mV
     - +3.16 and -1.97 mV at ss, 0 C, 0.45 V; +5.09 and -6.66 mV at 0 V
   * - trim_wake_b (project row)
     - within 3 mV
     - 3.56 mV at sample 4, as for trim_b; 2.56 mV at the others
   * - overstress (project row)
     - at most 1.95 V
     - 2.3965 V at ff, 70 C; 1.9490 V at ss, 0 C
   * - rectifier_idle_offset (project row)
     - at most 1.5 mV sigma
     - 1.54 mV at ff, 70 C; 1.22 mV at tt, 1.15 mV at ss, 0 C

The stretch rows are printed and gate nothing. A 60 mV peak burst at tt
(wake_a_60mv, wake_b_60mv) prints no latency on transistors, because the
held difference stays at +0.78 and -0.21 mV within the first period; the
model from rest wakes at 39.85 us at 60 mV, and at 50 mV only in band B
(59.85 us). The model's
false-wake estimate (false_wakes) is 0 in 100,000 decisions.

Model
-----

The real-number model (``model/``) follows the receiver block by block.
Each rectifier obeys the diode-detector law of its four doubling stages,
scaled by an efficiency because the wells' forward junction current takes
most of the rectified current:

.. math::

   \Delta V_{ss}(v) = \eta \cdot 2N \cdot n V_T \ln I_0\!\left(\frac{k v}{n V_T}\right),
   \qquad \tau(v) = \tau_{60} \left(\frac{v}{60\ \mathrm{mV}}\right)^{\alpha}

with N = 4 stages, the coupling divider k measured by an AC run at rest, the
ideality n and efficiency eta fitted at 60 and 140 mV peak (never at the
100 mV comparison point), and one pole whose time constant follows the
amplitude. The pole is fitted from the burst start through the 5 and 10 us
levels, so the parameters describe the first 10 us of the rise. The stack's
late pole of about 33 us is not in the model. Both rectifiers use the
parameters fitted at 433 MHz, so the
915 MHz figures assume that the law does not change with the band. The
comparator's threshold is its offset plus a step per code for
each test, interpolated over the input common mode, with Gaussian noise of
the two ``.noise`` figures. The tanks are the bench model's lumped
equations, and the divider, code select and wake latches act as the
circuit does, around the synthesisable sequencer. The input mux passes the
selected input to the comparator unchanged: its 30 ns low-pass acts on the
RF carrier, which the model, a model of envelopes, does not carry.

The model bench simulates its blocks at the corner, fits the parameters
and runs the model. Its parameters come from ``signoff sim`` of the model
bench at tt and from ``make model-corners`` at ff, 70 C, both on commit
64ecbed:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ff, 70 C
   * - Ideality n
     - 0.557
     - 5.23
   * - Coupling divider k
     - 0.902
     - 0.898
   * - Efficiency
     - 0.055
     - 0.339
   * - Time constant at 60 / 140 mV
     - 46.2 / 13.5 us
     - 4.8 / 3.7 us
   * - Resting output
     - 236 mV
     - 363 mV
   * - A test offset and step at 0.2 V common mode
     - +0.06 mV, 0.92 mV per code
     -
   * - Code-8 thresholds, 0 to 0.45 V common mode
     - A +8.86 to +5.85 mV, B -10.39 to -4.73 mV
     -

The model's RECT_A minus RECT_B 10 us into a 100 mV 433 MHz burst lies
10.0% above the transistors' at tt (10.84 against 9.86 mV, limit 15%) and
0.7% above at ff, 70 C (33.00 against 32.77 mV), in the same runs. At ss,
0 C the 60 mV run barely moves the outputs within 10 us, so no parameters
can be fitted there and the model bench stops with an error. The model
starts every burst from rest, and the listening receiver's lifted stack is
not in it.

The sensitivity sweeps (``make model-sweeps PARAMS=build/model/params_tt.txt``,
the tt parameters fitted by the model bench on commit bee9185) give:

* latency from rest 19.85 us in both bands from 70 to 200 mV peak, 39.85 us
  at 60 mV, 59.85 us for WAKE_B at 50 mV, and no wake within 60 us at 40 mV
  nor for WAKE_A at 50 mV, with no wrong wake;
* a tone at the source level that puts 100 mV on the addressed tank at its
  centre sets WAKE_A from 310 to 590 MHz and WAKE_B from 650 to 1200 MHz,
  because the two series tanks share the source and both nodes see a large
  swing between the bands;
* both tanks detuned by -3 to +3% still set the right wake at every point;
* the code-8 thresholds fall with the common mode, as listed above.

Sequencer
---------

The trim sequencer (``rtl/olowur_trim.sv``) is synthesised on
sky130_fd_sc_hd and goes through the stock OpenROAD flow by ``make flow``
(``flow/config.mk``): 108 cells on a 72.8 um square die at 25% utilisation,
timed at ss_n40C_1v44 and ff_n40C_1v95 in one run with a 5% derate and a
100 ns clock, a hundred times the fastest comparator clock. After routing
the worst setup slack is 20.83 ns, the worst hold slack 0.22 ns and the
detailed route has no violation (run of commit 579947c).

The self-checking bench (``benches/logic.sv``, ``make logic``) runs the
sequencer in Icarus around the model's divider, clock gate, code select and
comparator with the tt thresholds. It checks every result code of both
searches with TEST rising before an A period and before a B period, TEST
lowered in mid-search followed by a fresh calibration, RXEN low during a
test, and that no wake is set in test mode: 219 cases, 0 failures. A
planted fault, a search that keeps its bit on a lost test, gives 205
failures.

Plots
-----

The plots are made by ``make power-sweep rectifier-corners plots``
(``scripts/plot.tcl``) from the runs named in each picture's text chunk.

.. image:: power_vs_clock.png
   :width: 60%

Supply power against clock frequency at tt, 1.8 V, with RXEN high and no
RF (extracted layout, commit 64ecbed): 49.0 nW at 10 kHz, 82.3 nW at
20 kHz, 182.5 nW at 50 kHz and 349.3 nW at 100 kHz.

.. image:: rectifier_output.png
   :width: 60%

RECT_A minus RECT_B after a 100 mV 433 MHz burst starts, in the rectifier
bench with the clocked comparator at each corner (extracted layout, commit
64ecbed): 9.4 mV at tt, 0.6 mV at ss, 0 C and 30.9 mV at ff, 70 C 10 us
into the burst. The step 9.5 us in falls where the sampling switch closes
and the hold capacitors share their charge with the outputs (2.0 mV at tt,
3.7 mV at ff, 70 C). Where the switch opens, 4.5 us in, the 100 fF output
storage keeps the step below 0.2 mV.

.. image:: model_latency.png
   :width: 60%

Latency from rest to the own wake against the amplitude at the tank node
(model, tt parameters). The latency moves in whole clock periods, because
the burst starts just after a decision of its own test; at 40 and 50 mV no
wake is set within 60 us, so those points are absent.

.. image:: model_threshold.png
   :width: 60%

Threshold of each test against code at three common-mode levels (model, tt
parameters).

Comparator layout
-----------------

.. image:: comparator_layout.png
   :width: 40%

The comparator with its DACs, hold capacitors, footer and decision latch is
drawn in Magic from the kit's device generators (``make layout``; the
picture is made by ``make layout-png``). From the bottom: the clock and
decision logic, the latch nfets, the load pfets, the cross pair with the A
and B DAC banks beside it, and the input pair as a1 b1 over b2 a2 with
dummies and the four hold capacitors over it. The right half mirrors the
left. The block is 6204 um2 with 459.9 fF of extracted wiring; Magic's and
the kit's KLayout DRC find no violation, and LVS matches the schematic
(the sign-off run of commit 579947c). Every figure in the results above
simulates this extracted comparator.
