# scoutpa

scoutpa is a 2.45 GHz class-AB driver amplifier hard macro for IHP SG13G2. A
cascode of npn13G2 transistors drives 50 ohm through a lumped low-pass match.
Its base bias comes from an active bias linearizer, which raises the bias of the
output transistor as the drive rises. A reference turns the VBC pin into a
temperature-flat current, which holds the quiescent current flat from -40 to
125 C. A base-collector diode detector reports the output level on VPD, and in
test mode a bank of output-transistor copies sends 1/100 of the output-stage
current to ITEST.

```
  VCC ─────────┬──────────────────┬───────────────────────┬──────────── choke 2 nH
               │                  │                       │                │
  VBC ──► pa_bias_ref ──IREF──► pa_linearizer              │                │   2 pF
          (pa_opamp, Rref,       Q2, Q3/Q4 rectifier,      │                ├───┤├── GND
           PMOS mirror)          C1, C2, return mirror     │      OUT       │
                                  │BASE              │BIAS   │                │
  RFIN ─────── IN ──────────► pa_cascode: Q1 (CE) under Qcb (CB) ──────────┴── 10 pF ── 1.8 nH ──┬── RFOUT
                                                                           │                    1.3 pF
                                                                      pa_detector ──► VPD        │
  TEST ─────────────────────► pa_replica: 100-unit bank, 100:1 PMOS divider ──► ITEST           GND

  pa_core = pa_cascode + pa_linearizer + pa_replica            (drawn, layout/pa_core.py)
  scoutpa = pa_core + pa_shell (pa_bias_ref, pa_detector, match capacitors, lumped coils with Q = 10)
```

## Results

The datasheet (doc/datasheet.rst) holds every row of the specification with its
limit, its worst value over the corners, its source (model, schematic or
extracted layout) and the run that made it. Its table of figures,
doc/datasheet_figures.rst, is generated from the run folders of `signoff run`
by doc/datasheet_figures.py, and its plots by doc/plots/plots.py (`make plots`).

pa_core is simulated from its extracted layout (Magic, with wiring capacitance),
and the blocks around it (pa_bias_ref, pa_opamp, pa_detector, the coils and the
match) from their schematics, except in the detector bench, which uses the
core's schematic because the specification holds VPD on schematic transistors.
The rows still open are listed in signoff/pending.

Key figures of the clean-clone sign-off run of commit a258ad4 (.ci/run under
taskset -c 0,1), worst over tt, slow and fast at -40, 27 and 125 C:

| Figure | Worst | Limit | Source |
|---|---|---|---|
| Small-signal gain at 2.45 GHz | 11.58 dB (slow, 125 C) | at least 11 dB | extracted core |
| Output P1dB into 50 ohm | 11.60 dBm (slow, 125 C) | at least 5 dBm | extracted core |
| Quiescent current at typical, 27 C | 8.99 mA | at most 10 mA | extracted core |
| Largest quiescent drift, -40 to 125 C | 2.36% (slow) | at most 8% | extracted core |
| Replica error, 30 mismatch samples a point | 4.07% (fast, 125 C, sample 19) | at most 5% | extracted core |
| Model gain against the transistors at P1dB | 0.004 dB (slow) | within 0.5 dB | model |
| EVM, 64-QAM OFDM at 3 dB back-off | 15.3% (fast) | at most 4% (stretch, missed) | model |
| AM-PM up to P1dB | 24.6 deg (fast, -40 C) | at most 5 deg (stretch, missed) | extracted core |
| Gain expansion up to P1dB | 3.67 dB (fast, 125 C) | design target 0.5 dB (pending) | extracted core |
| Return mirror's gate time constant | 2.52 ns (slow, 125 C; AC runs on copies of the sparam decks of 2b6d300, linearizer note) | design target 1.5 ns (pending) | extracted core |

The full table, with VPD, K, start-up, stability and the project's own rows,
is doc/datasheet_figures.rst.

## Drawn core

pa_core (the cascode, the linearizer and the replica) is drawn by one klayout.db
script, layout/pa_core.py, from the kit's npn13G2 cell and PCells. It is 702 um by
355 um (249,000 um2), passes the kit's DRC deck with no violation and matches its
schematic in LVS under `signoff run signoff/pa_core.toml`. Every part of its N+
active outside NWell lies within 20 um of a substrate tie (rule LU.b), which
layout/latchup.py measures each time `make layout` draws the core, since the
kit's DRC deck checks that rule per shape only. Every testbench of the
signoff/scoutpa.toml configuration simulates its netlist as Magic extracts it,
with wiring capacitance, except the detector testbench, whose row the
specification holds on schematic transistors, and the plain-diode-mirror
reference that the compression testbench simulates beside scoutpa. The design notes on the drawn core
describe the floorplan and the matching.

![pa_core layout](doc/plots/pa_core_layout.png)

## Pins

| Pin | Kind | Range and load |
|---|---|---|
| RFIN | RF in | 50 ohm source, 2.45 GHz |
| RFOUT | RF out | 50 ohm load |
| VBC | analog in | 0.25 V, the only value at which every row holds (datasheet, section VBC range); the reference loop is stable from 0.10 to 0.30 V; pulled down on chip |
| TEST | logic in | 0 or VCC, high selects test mode |
| VPD | analog out | drives 1 Mohm in parallel with 2 pF |
| ITEST | analog | test mode: forced to 0.8 V, the replica current flows out of the pin; normal mode: off |
| VCC | supply | 1.4 to 1.6 V |
| GND | ground | one ground for taps and emitters |

## Use

Two commands set the project up and check it:

- `make` draws pa_core and measures rule LU.b on it, runs the whole-circuit
  bench at the nominal operating point (VCC 1.5 V, VBC 0.25 V, TEST low, 27 C,
  typical) through `signoff sim`, and prints its figures.
- `make test` makes a Python venv with numpy, scipy, pytest and matplotlib,
  draws pa_core and measures rule LU.b on it, runs the pytest tests, then
  `signoff run` on every configuration in signoff/ (crossing_ss_bcs and pa_core
  side by side on half the cores of the process's affinity each, then scoutpa
  on all of them), and prints signoff/pending.

.ci/run calls `make` and then `make test`, and prints the wall and CPU time of each.

| Target | What it does |
|---|---|
| `make bench BENCH=compression CORNER=slow` | one bench at one locked corner through `signoff sim` |
| `make layout` | writes build/gds/pa_core.gds (never committed) and measures rule LU.b on it |
| `make picture` | redraws doc/plots/pa_core_layout.png |
| `make crossings` | each block's shortest bench at the crossing corners of signoff/crossings/crossings.toml |
| `make tester` | the detector and replica benches at the three corners, then the VPD and ITEST limits for the production tester (doc/tester.rst) |
| `make plots RUN="folder ..."` | redraws the datasheet's plots from run folders |
| `make records` | the records too long for CI (fine power sweep, long OFDM record, VBC range, bias settling, two tones against the model) and the EVM floor of ideal limiters, written to doc/records/ |
| `make kit-newton` | the kit note's smallest deck, in which npn13G2 self-heating defeats plain Newton (doc/notes/kit_newton.rst) |

The corners are written once, in the locked limits, and the nominal operating
point once, in benches/nominal.inc.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2
PDK under `$PDK_ROOT`, Python 3 with venv, a Python with the klayout module
(`$PYTHON_EXE`), and `signoff`, the sign-off command, which runs KLayout, Magic
and Netgen for DRC, LVS and extraction. `signoff run` prints its verdict on its
last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which holds every row and
part not met or not built yet, each with its reason.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | one block per SPICE file, pa_core.sp and scoutpa.sp above them |
| layout/ | pa_core.py, the script that draws pa_core, and latchup.py, which measures rule LU.b on it |
| benches/ | ngspice decks, one per bench |
| measure/ | measurement scripts that the benches run as their post step |
| model/ | the behavioural model and its command bench |
| tester/ | the tester limits script |
| records/ | the generators of the records in doc/records/ |
| tests/ | pytest tests of the measurement scripts, the model, the tester script and the LU.b measure; faults/ holds the planted faults |
| signoff/ | the sign-off configurations, the locked limits, the crossing corners and the pending list |
| doc/ | the design review table, the design notes and the plots |
