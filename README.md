# OLOWUR

OLOWUR is a dual-band wake-up receiver macro in SKY130 for a 433/915 MHz ISM
sensor-node radio. Two series LC tanks, tuned to 433 MHz and 915 MHz, share a
junction on VSS, and the antenna drives their two outer nodes. A burst appears
across the tank that resonates, and each tank node feeds its own 4-stage
full-bridge rectifier of diode-connected nfet_01v8_lvt. One clocked StrongARM
comparator weighs rectifier A against rectifier B, so energy that reaches both
tanks is common mode. The comparator alternates an A test and a B test, and a
5-bit capacitive offset DAC on each regeneration node sets each test's
threshold in 2 mV steps. A win sets WAKE_A or WAKE_B, held until RXEN falls.
A production trim sequencer finds the code of each test's threshold against a
forced input and shifts both codes out.

```
        antenna (50 ohm, floating)
TANK_A ──┬─────────── rectifier A ── RECT_A ─┐
     [433 MHz]                               ├─ input mux ─ INA, INB ─ comparator ─ wake latch ─ WAKE_A
VSS ─────┤                                   │  and sampling             │  (DACs, footer,             WAKE_B
     [915 MHz]                               │  switch                   │   decision latch)
TANK_B ──┴─────────── rectifier B ── RECT_B ─┘     │                     │ DEC, DPHASE
                  FORCE_A, FORCE_B ────────────────┘                     │
   CLK, RXEN, TEST ─ phase divider ─ CK, PHASE, ENABLE      trim sequencer ── TRIM_OUT
   CODE_A, CODE_B ─ code select ─ DAC codes  ◄──────────── trial code
```

## Results

RESULTS_INTRO

RESULTS_TABLE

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
| `signoff/` | the configuration, the locked limits and the pending list |
| `scripts/` | synthesis and Liberty leakage, in Tcl |
| `tests/` | Icarus benches and the test runner |
| `doc/` | design review and design notes |

## CPU time

CPU_TABLE
