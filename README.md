# OLOWUR

OLOWUR is a dual-band wake-up receiver macro in SKY130 for a 433/915 MHz ISM
sensor-node radio. Two series LC tanks, tuned to 433 MHz and 915 MHz, share a
junction on VSS, and the antenna drives their two outer nodes. A burst appears
across the tank that resonates, and each tank node feeds its own 4-stage
full-bridge rectifier of diode-connected nfet_01v8_lvt. Every diode of a
rectifier sits in one isolated p-well, and a junction-referenced bias holds
both wells about 0.25 V above VSS, so that forward body bias speeds the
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

The figures below come from the sign-off run of commit 721a343 (`bash .ci/run` in a clean clone, 8 cores, 2026-12-19), read from its run folders. It ended SIGNOFF OPEN, with every miss on the pending list, and `make test` passed 3 of 3. Every figure is from the schematic: transistors with junction areas and estimated wire loads. No figure is from an extracted layout or from the model yet.

| row | limit | figure | where | status |
|---|---|---|---|---|
| main_a_typical, main_b_typical, wake_a, wake_b | at most 30 us | not measured | every point | pending: runs stopped at 6 min |
| only_a_typical, only_b_typical, only_a, only_b | 0 | not measured | every point | pending: runs stopped at 6 min |
| disabled | 0 wakes | 0 | tt, ss_cold, ff_hot | met |
| common_mode | 0 wakes | 0 (difference under 0.01 mV at 50 us) | tt, ss_cold, ff_hot | met |
| trim_a | at most 3 mV | 9.09 mV, 3 of 30 samples outside | ss_cold, sample 26 | pending |
| trim_b | at most 3 mV | 3.94 mV, 1 of 30 samples outside | ss_cold, sample 26 | pending |
| resolve | at most 200 ns | 40.7 ns | ss_cold, vcm 0.45 V | met |
| power | at most 40 nW | 20.6 nW (20.24 transistors, 0.36 library leakage) | tt | met |
| logic_reset | 0 | 0 | Icarus | met |
| overstress (project) | at most 1.95 V | 3.10 V | ss_cold, 915 MHz at 2 V peak, RXEN low | pending |
| dac_polarity_a, dac_polarity_b (project) | at least 4 mV | 3.59 mV (13.0 mV at 0 V) | ss_cold, vcm 0.45 V | pending |
| enable_sequences (project) | 0 | 0 | tt, ss_cold, ff_hot | met |
| trim_wake_a, trim_wake_b (project) | at most 3 mV | 9.08 mV and 3.94 mV | ss_cold, sample 26 | pending |
| model_agreement, logic_bench, setup_slack, hold_slack, route_violations | | not built | | pending |

Other figures of the same run: the comparator decides in 38.4 ns at 0 V common mode
(ss_cold), its code-8 threshold is +13.0 mV at 0 V and +3.6 mV at 0.45 V common mode,
and it draws 576 fC per decision at ss_cold. The untrimmed offset at ss_cold has
10.4 mV sigma over the 30 samples. The block bench counts no double toggle of the
divider with 20 ns clock edges at any corner.

The receiver does not wake within the specification's time. At 100 mV peak
the rectified difference grows by a few millivolts in 10 us at tt and by less
than 0.1 mV at ss, 0 C, against a 16 mV threshold at code 8
(`doc/design_notes.rst` has the three recorded rectifier attempts). The
whole-circuit wake runs need 20 to 40 minutes of CPU each at the tolerance
that the rectifier's pA currents need, so in CI each is stopped at 6 minutes
and its rows stay pending. Everything that is not met, or not built yet, is
listed with its reason in `signoff/pending`.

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

Wall time of each run in the sign-off run of commit 721a343, with up to eight runs side
by side on 8 cores, one thread each.

| bench | runs | minutes per run |
|---|---|---|
| wake_a, wake_b | 10 | 6, cut at the limit |
| disabled | 3 | about 25 |
| common_mode | 3 | about 25 to 30 |
| trim | 30 | 2 to 3 |
| overstress | 2 | about 45 |
| resolve | 2 | about 2 |
| power, blocks, logic | 5 | under 2 |

The whole `.ci/run` took 78 minutes (the spec check 4,533 s), well beyond the 30
minutes that CI aims at. The RF benches (overstress, disabled, common_mode) cost most
of it. Run alone, a
wake A run needs over 20 minutes and a wake B run about 40 (1 us trials of each at
tt, scaled).
