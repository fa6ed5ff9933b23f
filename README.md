# OLOWUR

OLOWUR is a dual-band wake-up receiver macro in SKY130 for a 433/915 MHz ISM
sensor-node radio. Two series LC tanks, tuned to 433 MHz and 915 MHz, share a
junction on VSS, and the antenna drives their two outer nodes. A burst appears
across the tank that resonates, and each tank node feeds its own 4-stage
full-bridge rectifier of diode-connected nfet_01v8_lvt. Every diode of a
rectifier sits in one isolated p-well, and a junction-referenced bias holds
both wells about 0.3 V above VSS, so that forward body bias speeds the
diodes. A wide diode each way on each tank node clamps the largest inputs.
One clocked StrongARM comparator weighs rectifier A against rectifier B, so
energy that reaches both tanks is common mode. A 30 ns low-pass ahead of each
sampling switch keeps the rectifiers' RF ripple off the value it holds. The comparator alternates an A
test and a B test, and a 5-bit capacitive offset DAC on each regeneration
node sets each test's threshold in 2 mV steps. A win sets WAKE_A or WAKE_B,
held until RXEN falls. A production trim sequencer finds the code of each
test's threshold against a forced input and shifts both codes out.

```
        antenna (50 ohm, floating)
TANK_A ──┬── clamp ── rectifier A ── RECT_A ─┐
     [433 MHz]          │ WELL_A             ├─ input mux ─ INA, INB ─ comparator ─ wake latch ─ WAKE_A
VSS ─────┤        rectifier bias             │  and sampling             │  (DACs, footer,             WAKE_B
     [915 MHz]          │ WELL_B             │  switch                   │   decision latch)
TANK_B ──┴── clamp ── rectifier B ── RECT_B ─┘     │                     │ DEC, DPHASE
                  FORCE_A, FORCE_B ────────────────┘                     │
   CLK, RXEN, TEST ─ phase divider ─ CK, PHASE, ENABLE      trim sequencer ── TRIM_OUT
   CODE_A, CODE_B ─ code select ─ DAC codes  ◄──────────── trial code
```

## Results

The figures below come from the sign-off run of commit 579947c (`bash
.ci/run` in a clean clone with an empty HOME, 8 cores, 2026-12-23), read
from its report and run folders. The comparator's configuration ended
SIGNOFF PASS and the receiver's SIGNOFF OPEN, with every failure on
`signoff/pending`. The comparator in every transistor figure is the drawn
one (`layout/comparator.tcl`), extracted by Magic with its wiring
capacitance; the other blocks are schematics, transistors with junction
areas. The model's figures say so. The wake rows' held differences are read
over the 0.1 us before the other test's decision, 9.8 us into the burst.

| row | limit | figure | where | status |
|---|---|---|---|---|
| main_a_typical | at most 30 us | no crossing of 16 mV, so no latency; 2.78 mV held at 238 mV common mode | tt | pending, out of reach |
| main_b_typical | at most 30 us | no crossing of 16 mV, so no latency; 2.40 mV held at 238 mV common mode | tt | pending, out of reach |
| wake_a | at most 30 us | no crossing at any corner; 15.43 mV held at ff_hot, 2.70 mV at tt, +0.06 mV at ss_cold | every corner, 1.5 V | pending, out of reach |
| wake_b | at most 30 us | no crossing at any corner; 15.89 mV held at ff_hot, 2.29 mV at tt, -0.37 mV at ss_cold | every corner, 1.5 V | pending, out of reach |
| only_a_typical, only_b_typical, only_a, only_b | 0 | 0 | every point | met |
| disabled | 0 wakes | 0 | tt, ss_cold, ff_hot | met |
| common_mode | 0 wakes | 0 over four decisions | tt, ss_cold, ff_hot | met |
| trim_a | at most 3 mV | 2.43 mV (sample 2) | ss_cold, 30 samples | met |
| trim_b | at most 3 mV | 3.51 mV (sample 4, at code 31); 2.55 mV for the others | ss_cold, 30 samples | pending |
| resolve | at most 200 ns | 84.3 ns at 0.45 V (70.1 ns at 0 V) | ss_cold | met |
| power | at most 40 nW | 49.04 nW (37.4 nW on the schematic in the run of commit 61c0010; 36.9 nW for the devices of an earlier drawing without their wiring, a one-off run in the design notes) | tt | pending |
| model_agreement | at most 15% | 9.96%: RECT_A minus RECT_B 10 us into a 100 mV burst, 10.84 mV in the model against 9.86 mV on transistors | tt | met |
| logic_bench | 0 | 0 failures in 219 cases | Icarus, around the model | met |
| logic_reset | 0 | 0 | Icarus | met |
| setup_slack, hold_slack | at least 0 ns | 20.83 ns and 0.22 ns after routing | slow and fast library corners, 5% derate | met |
| route_violations | 0 | 0 | OpenROAD flow | met |
| false_wakes (stretch) | 0 | 0 in 100,000 model decisions under .noise-estimated noise (an estimate) | tt | printed |
| wake_a_60mv, wake_b_60mv (stretch) | at most 30 us | no latency: +0.78 and -0.21 mV held within the first period | tt | printed |
| early_decision (project) | 0 | 0 in 36 runs; INA minus INB held at the decision from -0.97 to +1.20 mV | every corner, 1.5 V, both bands, six rf phases | met |
| overstress (project) | at most 1.95 V | 2.3965 V at ff_hot; 1.9490 V at ss_cold | ss_cold, ff_hot | pending |
| threshold_a, threshold_b (project) | 12.8 to 19.2 mV | A: +9.28 to +5.91 mV at tt, +5.09 to +3.16 mV at ss_cold, +11.22 to +7.59 mV at ff_hot (0 to 0.45 V); B mirrors it, -13.28 mV at ff_hot, 0 V within the band | tt, ss_cold, ff_hot | pending |
| dac_polarity_a, dac_polarity_b (project) | at least 4 mV | +3.16 and -1.97 mV at 0.45 V; +5.09 and -6.66 mV at 0 V | ss_cold | pending |
| rectifier_idle_offset (project) | at most 1.5 mV sigma | 1.54 mV at ff_hot; 1.22 mV at tt, 1.15 mV at ss_cold | tt, ss_cold, ff_hot, 30 samples | pending |
| reenable, reenable_start (project) | 0 wakes, starts set | 0 wakes, WAKE_A set at the start | tt, ss_cold, ff_hot | met |
| enable_sequences (project) | 0 | 0 | tt, ss_cold, ff_hot | met |
| trim_wake_a (project) | at most 3 mV | 2.47 mV (sample 2) | ss_cold, 30 samples | met |
| trim_wake_b (project) | at most 3 mV | 3.56 mV (sample 4, at code 31); 2.56 mV for the others | ss_cold, 30 samples | pending |

Every planted fault is caught: the comparator's tail on the delayed clock
fails the resolve row (500 ns), rectifier B's well feed on WELL_A fails the
reenable row (a wake after re-enable) and moves the model's figures (230 mV
of idle difference in a model-bench run on a faulted copy of commit 19bdb28's
sources, `doc/design_notes.rst`), a search that keeps its bit
on a lost test fails the logic bench (205 failures), all in the run of
commit 579947c, and a DAC unit drawn on
the other regeneration node fails the comparator's LVS.

`doc/datasheet.rst` is the reference manual: ports, operating conditions,
the tester procedure, every figure with its source (model, schematic or
extracted layout) and run, the model's law and parameters, the sensitivity
sweeps, the sequencer's flow and the plots.

The comparator's own configuration (`signoff/comparator.toml`, kind analog)
ends SIGNOFF PASS: the kit's KLayout deck and Magic find no DRC violation,
LVS matches the schematic, the block is 6204 um2 with 459.9 fF of extracted
wiring, the extracted comparator resolves in 84.3 ns at ss_cold (limit
200 ns), and the planted layout fault, a DAC unit drawn on the other
regeneration node, is caught by LVS. The receiver's configuration ends
SIGNOFF OPEN.

Drawing the comparator moved the receiver's figures. The wiring, as
extracted in the run of commit 8178e41, adds about 47 fF to each regeneration node and 13 to 22 fF to the slow nodes of the
tail gate and the drain-reset release chain. The slow nodes' wiring, with
the rest, raises the power from 37.4 nW on the schematic (run of commit 61c0010)
to 49.04 nW, over
the 40 nW limit; the regeneration nodes' wiring dilutes the DAC step, so the
code-8 thresholds fall (the dac_polarity
rows now miss at 0.45 V) and the trim no longer spans every sample's offset at
ss_cold. The mirrored
drawing keeps the comparator's own offset near zero (+7.59 and -7.41 mV at
code 8, tt, 0.2 V). `doc/design_notes.rst` (Comparator layout) has the
causes, the attempts on the power and the next steps: the DAC units and the
release chain resized against the extracted load.

The wake benches meet the burst with a receiver that has listened: RXEN is
high from the operating point, both wakes are clear, and the wells and the
stack rest where the wells' junction current leaves them (wells at 390 mV and
rectifier outputs at 234 mV at tt). The burst starts just after a decision of
its own test, and the other test decides 9.8 us into it with RF present. The
crossing of 16 mV is read on the held comparator inputs while the sampling
switch is closed. On the schematic (run of commit 61c0010) wake A crossed
9.7 us into the burst at ff, 70 C, 1.5 V, a worst-phase latency of 29.7 us;
with the drawn comparator it holds 15.43 mV there and does not cross.
Elsewhere the held difference stays well below 16 mV within the first
period, because the junction current that lifts the resting stack takes the
upper stages' forward bias away. The four wake rows carry out_of_reach
records in the locked limits (`signoff/out_of_reach/`, four attempts each),
so the report prints them as unmet and recorded out of reach, and
`doc/design_notes.rst` has every attempt on the rectifier with its figures.
`make wake-long` runs both bands at tt on to the wake.

The early decision bench (`benches/early_decision.spice`) lets the other
band's test decide 0.4 us into a 100 mV burst, after a whole low half with
the sampling switch closed, with the burst's start stepped over six RF
phases in each band at every corner at 1.5 V. Without the input mux's
low-pass the rectifier outputs' RF ripple, held when the switch opened, set
WAKE_B at tt and ff, 70 C; with it the held difference stays within -0.97
to +1.20 mV and no run sets a wrong wake. `doc/design_notes.rst` (Input mux)
has the runs, the rectifier's output storage that the filter needs, and the
storage's switch that keeps the overstress row met at ss, 0 C.

## Commands

```
make            # sequencer for co-simulation, synthesis and library leakage, comparator layout
make signoff    # signoff run signoff/olowur.toml
make test       # the project's own tests: Icarus reset and directed benches, leakage sum, model fit
make logic      # the sequencer's reset test and its self-checking bench around the model
make flow       # the OpenROAD flow on the sequencer, slow and fast corners (make flow-figures prints its slack)
make model-sweeps     # the model's latency, tone, detune and threshold tables (PARAMS=fitted file)
make model-corners    # the model bench at ss_cold and ff_hot, the agreement at the extreme corners
make crossed    # each block's shortest bench at the crossed corners of corners/crossed.toml
make wake-long  # both wake benches at tt on to the wake, at most 60 us of burst
make transmit-listen  # a reply burst one period after a 2 V transmitter, tt and ff_hot
make layout     # comparator layout drawn in Magic, build/layout/comparator.gds
make layout-png # doc/comparator_layout.png from that layout (needs xvfb-run)
make power-sweep rectifier-corners plots  # the datasheet's plots from transistor runs and model tables (needs gnuplot)
bash .ci/run    # make, signoff run of each configuration, the pending list and make test, as CI runs it
```

`signoff` is a tool that the project needs. It is installed on the project's
machines and is not part of this repository. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which CI prints. While designing, one bench
runs at one corner with `signoff sim signoff/olowur.toml BENCH --corner tt`.

The EDA tools come with the machine: ngspice 45, Icarus Verilog 13, Yosys with
read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout,
Magic 8.3, and the SKY130 kit under `$PDK_ROOT`. `.ci/run` installs make, Tcl,
awk and time (which the flow scripts call) from Debian. The plots need gnuplot
(Debian's gnuplot-nox), which CI does not use.

## Layout of the repository

| path | content |
|---|---|
| `spice/` | one subcircuit per leaf block and `olowur_core.spice` above them |
| `rtl/` | the trim sequencer, and a wrapper for co-simulation |
| `model/` | the real-number SystemVerilog model of the receiver, one block a file |
| `flow/` | the OpenROAD flow's configuration, constraints and figure reader for the sequencer |
| `benches/` | ngspice testbenches, the dual-tank bench model, the receiver and comparator fixtures, the model's block runs; `benches/model/` and `benches/logic.sv` are the model's Icarus benches |
| `signoff/` | the configurations, the locked limits and the pending list |
| `corners/` | the crossed corners for design runs, which CI does not run |
| `layout/` | the comparator layout as a Magic script on the kit's device generators |
| `scripts/` | synthesis and Liberty leakage, the model bench's fit, the plots, the layout picture and its PNG writer, in Tcl |
| `tests/` | Icarus benches, the model fit's test, planted faults, the fitted tt parameters in `tests/cases/`, and the test runner |
| `doc/` | datasheet, design review, design notes and the plots |

## CPU time

Wall time of each run in the sign-off run of commit 579947c, the last whole
run (`git clone . /tmp/clean`, empty HOME, `bash .ci/run`), with eight runs
side by side on 8 cores, one thread each, taken from the first and last file
of each run folder. Every run was bounded by simulated time or by its steps,
not by a time limit. The whole `.ci/run` took 37 minutes and 267
CPU-minutes (the shell's user time), and its longest run was the model
bench, 11.7 minutes, which starts about 18 minutes in. The planted faults
ran for 2.2 minutes after the last row.

| configuration | bench | runs | minutes per run | minutes in all |
|---|---|---|---|---|
| olowur | trim | 30 | 1.7 to 2.1 | 54 |
| olowur | early_decision | 36 | 0.5 to 1.4 | 34 |
| olowur | wake_b | 5 | 6.2 to 6.8 | 33 |
| olowur | common_mode | 3 | 9.2 to 10.5 | 30 |
| olowur | resolve | 9 | 2.3 to 3.4 | 26 |
| olowur | overstress | 8 | 1.5 to 5.4 | 24 |
| olowur | disabled | 3 | 5.7 to 7.0 | 19 |
| olowur | wake_a | 5 | 3.0 to 3.4 | 16 |
| olowur | model | 1 | 11.7 | 12 |
| olowur | rectifier_idle | 90 | 0.1 | 5 |
| comparator | resolve | 2 | 2.2 to 2.3 | 5 |
| olowur | blocks | 3 | 1.3 to 1.5 | 4 |
| olowur | faults (resolve, reenable, logic) | 3 | 0.0 to 2.2 | 3 |
| olowur | flow | 1 | 1.5 | 2 |
| olowur | reenable, power, logic | 5 | under 0.5 | 1 |
| | | | total | 268 |

The table's minutes are run-folder wall times with eight runs sharing the
cores. The machine's speed varies between runs by more than a third: the
sign-off of commit 8178e41 took 49 minutes and 334 CPU-minutes for fewer
runs. The last run stays within 45 minutes and 300 CPU-minutes.
