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
energy that reaches both tanks is common mode. The comparator alternates an A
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

The figures below come from the sign-off run of commit 85bae02 (`bash .ci/run`
in a clean clone with an empty HOME, 8 cores, 2026-12-20), read from its
report and run folders. Every figure is from the schematic: transistors with
junction areas and estimated wire loads. No figure is from an extracted
layout or from the model yet. Everything not met is listed with its reason in
`signoff/pending`.

| row | limit | figure | where | status |
|---|---|---|---|---|
| main_a_typical, main_b_typical | at most 30 us | no crossing of 16 mV by the first decision 9.8 us into the burst, so no latency | tt | pending |
| wake_a | at most 30 us | 24.5 us (crossing 4.5 us, decision 25 ns); no crossing at tt and ss_cold | ff_hot, 1.5 V | pending |
| wake_b | at most 30 us | no crossing at any corner | 1.5 V | pending |
| only_a_typical, only_b_typical, only_a, only_b | 0 | 0 | every point | met |
| disabled | 0 wakes | 0 (101.3 to 101.4 mV applied) | tt, ss_cold, ff_hot | met |
| common_mode | 0 wakes | 0 over four decisions; highest RECT_A 581 mV | tt, ss_cold, ff_hot | met |
| trim_a, trim_b | at most 3 mV | A: 8.06 mV at sample 5 in the 18 samples finished (9.09 mV at sample 26, 3 of 30 outside, in the run of 721a343, same trim netlists); B: 2.96 mV at sample 5 | ss_cold, 30 samples | pending |
| resolve | at most 200 ns | 40.7 ns at 0.45 V (38.4 ns at 0 V), single-bench run | ss_cold | met |
| power | at most 40 nW | 23.2 nW (22.9 transistors, 0.36 library leakage), single-bench run | tt | met |
| logic_reset | 0 | 0 | Icarus | met |
| overstress (project) | at most 1.95 V | 1.90 V at ss_cold, 2.76 V at ff_hot (clamp work on the default step, see the design notes) | ss_cold, ff_hot | pending |
| threshold_a, threshold_b (project) | 12.8 to 19.2 mV | +3.6 mV at 0.45 V common mode | ss_cold | pending |
| dac_polarity_a, dac_polarity_b (project) | at least 4 mV | 3.59 mV (13.1 mV at 0 V) | ss_cold, 0.45 V | pending |
| rectifier_idle_offset (project) | at most 1.5 mV sigma | 1.83 mV at ff_hot, single-bench run; 1.06 mV at tt | tt, ff_hot, 30 samples | pending |
| reenable, reenable_start (project) | 0 wakes, starts set | 0 wakes, WAKE_A set at the start, 0.4 nV left (single-bench run) | tt; ss_cold and ff_hot not yet read | met at tt |
| enable_sequences (project) | 0 | 0 (single-bench run) | tt; ss_cold and ff_hot not yet read | met at tt |
| trim_wake_a, trim_wake_b (project) | at most 3 mV | A: 7.80 mV at sample 5; B: 2.97 mV (18 samples finished) | ss_cold, 30 samples | pending |
| model_agreement, logic_bench, setup_slack, hold_slack, route_violations | | not built | | pending |

The stretch rows wake_a_60mv and wake_b_60mv were still running when this was written. The comparator's
own configuration (`signoff/comparator.toml`, kind analog) ends SIGNOFF OPEN:
the comparator is not drawn yet, and its resolve row is met on the schematic.

Only a 433 MHz burst at ff_hot wakes the receiver in time so far. At
100 mV peak the forward-biased rectifier reaches 11.5 mV of RECT_A minus
RECT_B 8 us into a 433 MHz burst at tt (rectifier bench), and the comparator
decides on the level held when its sampling switch opens, which is lower
still. The well
bias holds the wells at only 0.25 V within its 3 nW when a burst follows
RXEN, and `doc/design_notes.rst` has every attempt on the rectifier with its
figures.

## Commands

```
make            # sequencer for co-simulation, synthesis and library leakage
make signoff    # signoff run signoff/olowur.toml
make test       # the project's own tests: Icarus reset and directed benches, leakage sum
make crossed    # each block's shortest bench at the crossed corners of corners/crossed.toml
bash .ci/run    # all of the above, as CI runs it
```

`signoff` is a tool that the project needs. It is installed on the project's
machines and is not part of this repository. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which CI prints. While designing, one bench
runs at one corner with `signoff sim signoff/olowur.toml BENCH --corner tt`.

The EDA tools come with the machine: ngspice 45, Icarus Verilog 13, Yosys with
read_slang, and the SKY130 kit under `$PDK_ROOT`. `.ci/run` installs make, Tcl
and awk from Debian.

## Layout of the repository

| path | content |
|---|---|
| `spice/` | one subcircuit per leaf block and `olowur_core.spice` above them |
| `rtl/` | the trim sequencer, and a wrapper for co-simulation |
| `benches/` | ngspice testbenches, the dual-tank bench model and the receiver fixture |
| `signoff/` | the configurations, the locked limits and the pending list |
| `corners/` | the crossed corners for design runs, which CI does not run |
| `scripts/` | synthesis and Liberty leakage, in Tcl |
| `tests/` | Icarus benches and the test runner |
| `doc/` | design review and design notes |

## CPU time

Wall time of each finished run in the sign-off run of commit 85bae02, with
eight runs side by side on 8 cores, one thread each. Every run was bounded by
simulated time, not by a time limit.

| configuration | bench | runs finished | minutes per run | minutes in all |
|---|---|---|---|---|
| olowur | trim | 24 | 6 to 11 | 192 |
| olowur | common_mode | 3 | 54 to 56 | 164 |
| olowur | disabled | 3 | 35 to 40 | 111 |
| olowur | wake_b | 4 | 23 to 25 | 98 |
| olowur | wake_a | 4 | 12 to 22 | 58 |
| comparator | resolve | 2 | 5 | 10 |

When this README was written the run had gone for 87 minutes, and the
runs above had used 634 CPU-minutes. The common-mode runs, the rest of the
trim samples, the 60 mV stretch runs, overstress, resolve and the short
project benches were still going or queued, so the whole run will take
well over the 30 minutes that CI aims at, and its CPU time is already far
beyond the 200 CPU-minutes that a 2-core machine could finish within CI's
limit. Both are unmet figures of the plan's budget (pending row cpu_budget).
The 915 MHz wake runs and the common-mode runs cost most: the whole circuit
takes about 110 s of CPU for each microsecond of 433 MHz and twice that at
915 MHz with eight runs side by side, because the logic and DAC devices,
about three quarters of its transistors, are evaluated at every RF step.
