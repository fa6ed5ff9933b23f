OLOWUR datasheet
================

OLOWUR is a dual-band wake-up receiver macro in SKY130. A burst at 433 MHz
sets WAKE_A and a burst at 915 MHz sets WAKE_B. Each band is detected by its
own tank and 4-stage rectifier, and one comparator weighs the two rectified
outputs against each other, so energy in both bands wakes nothing.

The rectifier diodes are diode-connected nfet_01v8_lvt (W = 30 um,
L = 0.35 um on the driven side) with 600 fF MIM coupling. All diodes of one
rectifier share an isolated p-well, which a junction-referenced bias holds
above VSS whenever the supply is up (0.30 V at tt with RXEN just raised, up
to 0.39 V after a long idle), so that forward body bias lowers their
threshold. The bias is an off lvt pfet whose leakage the wells' own
junctions take, so it needs no start-up and draws about 15 nW at tt (8.1 nA
at 1.8 V in a one-off run of both rectifiers and the bias on commit 51c11aa). A wide
standard-vt diode each way on each tank node holds the largest inputs below
1 V peak.

Every figure below is from transistor-level simulation with the comparator
drawn and extracted (its wiring capacitance included) and the other blocks as
schematics with junction areas, unless it says otherwise. The real-number
model is not built yet.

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
       with RXEN low; the clamps hold the node to 0.74 to 0.99 V peak
   * - Clock
     - 10 to 100 kHz

RXEN must be low while the supply ramps. Every latch and flip-flop then
starts from its reset.

After the chip's own transmitter has driven the tanks, RXEN must stay low
until the tanks have rung down, at least 1 us. A tank that still rings when
RXEN rises charges one rectifier by about 190 mV at tt, which the first test
of that band takes as a wake (transmit-then-listen bench, design notes). At
tt the wells then need more than 10 us to recover from the transmitter, and a
burst in that time reaches the comparator about 40% weaker.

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
comparator decides on the value held at the rising edge.

Tester procedure
----------------

1. Raise RXEN with TEST low, and wait for one clock period.
2. Force FORCE_A minus FORCE_B to plus 2 mV times the wanted code, at an input
   common mode of 0.1 V, and raise TEST.
3. Count rising edges of CLK from the first one that sees TEST high. Between
   the rising edges of clocks 10 and 11, reverse the forced difference.
4. Read TRIM_OUT on the rising edges of clocks 21 to 30: the A code, MSB
   first, then the B code.
5. Lower TEST, and write the two codes to CODE_A and CODE_B.

Each search keeps a bit while its test still wins, so it returns the highest
code whose threshold lies below the forced difference. No wake is set while
TEST is high.

Results
-------

Figures from the sign-off run of commit c0e4b95 (``bash .ci/run`` in a clean
clone), with the drawn comparator. The wake figures are for a receiver that
has listened with RXEN high, and the held difference is read over the 0.1 us
before the other test's decision, 9.8 us into the burst.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Condition
   * - Wake latency, 100 mV peak
     - not met: no crossing of 16 mV within the first period of the burst,
       either band, at any corner (held 15.25 mV at 433 MHz and 12.57 mV at
       915 MHz at ff, 1.5 V, 70 C; 3.12 and 0.79 mV at tt, 1.8 V; -0.92 and
       -2.99 mV at ss, 1.5 V, 0 C)
     - every corner, 100 kHz, codes at 8
   * - Wrong wake during a burst
     - none, except WAKE_A during a 915 MHz burst at ss, 1.5 V, 0 C
     - every corner, both bands
   * - Wakes with RXEN low, 100 mV peak 433 MHz
     - none
     - every corner
   * - Wakes with equal 100 mV peak 433 MHz tones on both inputs
     - none over four decisions after 10 us
     - every corner, codes at 8
   * - Wakes after RXEN low for one period, from WAKE_A set and A 100 mV
       above B
     - none over four decisions
     - every corner
   * - Supply power
     - 49.04 nW (limit 40 nW; 37.4 nW on the schematic with estimated wire
       loads)
     - tt, 1.8 V, 27 C, 10 kHz, RXEN high, TEST low, no RF
   * - Comparator decision, 1 mV beyond threshold, code 31
     - 84.2 ns at 0.45 V, 70.0 ns at 0 V common mode (limit 200 ns)
     - ss, 1.5 V, 0 C
   * - Code-8 threshold of the A test
     - +5.09 mV at 0 V, +4.22 mV at 0.2 V, +3.16 mV at 0.45 V common mode
       (ss, 0 C); +9.34 to +5.91 mV at tt; +11.22 to +7.66 mV at ff, 70 C
     - 0, 0.2 and 0.45 V common mode
   * - Trimmed threshold error
     - within 3 mV at 28 of 30 samples for A (sample 9 at 3.76 mV) and 29
       of 30 for B (worst 2.10 mV); sample 30 reaches code 31 without the
       wanted threshold
     - ss, 1.5 V, 0 C, mismatch seeds 1 to 30, wanted code 8
   * - Idle RECT_A minus RECT_B over mismatch
     - 1.27 mV sigma at tt, 1.19 mV at ss, 0 C, 1.94 mV at ff, 1.95 V, 70 C
     - 30 samples
   * - Largest voltage across a device at the largest inputs
     - 1.9498 V at ss, 2.395 V at ff (limit 1.95 V)
     - ss, 1.5 V, 0 C and ff, 1.95 V, 70 C

The wake latency is the specification's main figure and is not met. On the
schematic (sign-off run of commit 61c0010) wake A crossed at ff, 1.5 V,
70 C, 29.7 us at the worst clock phase; with the drawn comparator it holds
15.25 mV there and does not cross within the first period. A receiver that
has listened rests with its stack lifted by the wells' junction current, so
the upper stages keep little forward bias. At tt, 1.8 V a run on to the wake
on the schematic (``make wake-long``, commit ce5366b) set WAKE_A at the A
decision 19.8 us into a 433 MHz burst and WAKE_B at the B decision 59.8 us
into a 915 MHz burst, with 7.5 and 8.5 mV held, because the code-8 threshold
at that common mode lies below 16 mV.

The drawn comparator's wiring raised the supply power over its limit and
diluted the DAC step, which lowered the code-8 thresholds, left the trim
short of one sample's offset at ss, 0 C and let a 915 MHz burst set WAKE_A
there; ``doc/design_notes.rst`` (Comparator layout) has the causes and the
next steps.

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
(the sign-off run of commit c0e4b95). Every figure in the results above
simulates this extracted comparator.
