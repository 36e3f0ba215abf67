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

Every figure below comes from one `signoff run signoff/scoutpa.toml` (and
signoff/pa_core.toml for the core's own row), made by .ci/run in a clean clone of commit 16cb91b.
pa_core is simulated from its extracted layout (Magic, with wiring capacitance),
and the blocks around it (pa_bias_ref, pa_opamp, pa_detector, the coils and the
match) from their schematics, except in the detector bench, which uses the
core's schematic because the specification holds VPD on schematic
transistors. Typical is tt at 1.5 V and 27 C; the worst value is over the three
corners and -40, 27 and 125 C.

| Figure | Typical | Worst | Limit | Bench | Source |
|---|---|---|---|---|---|
| Small-signal gain at 2.45 GHz | 14.9 dB | 11.6 dB (slow, 125 C) | at least 11 dB | sparam | extracted core |
| Small-signal gain of the pa_core configuration | | 11.6 dB (slow, 125 C) | at least 11 dB | sparam | extracted core |
| Least Rollett K, 0.1 to 10 GHz | 3.17 | 2.48 (fast, -40 C) | above 1 | sparam | extracted core |
| Output P1dB into 50 ohm | 14.0 dBm | 11.8 dBm (slow, 125 C) | at least 5 dBm | compression | extracted core |
| P1dB gain over a plain diode mirror | 0.96 dB | 0.63 dB (fast, -40 C) | at least 0.1 dB (project row) | compression | extracted core, schematic reference |
| Rise of Q1's mean base voltage at 6 dBm of output | +2.0 mV (plain mirror -1.8 mV) | +1.18 mV (slow, 125 C) | at least 0 (project row) | compression | extracted core |
| Saturated output power | 14.2 dBm | | | compression | extracted core |
| AM-PM up to P1dB | 9.2 deg | 25.9 deg (fast, -40 C) | at most 5 deg (stretch, missed) | compression | extracted core |
| Peak collector voltage, peak Qcb collector-base voltage | 2.10 V, 1.51 V | | well below BVcbo | compression | extracted core |
| Share-loop gain at the strongest drive | 0.12 | 0.18 (slow, 125 C) | at most 0.5 (project row) | compression | extracted core |
| Quiescent supply current, no RF | 8.96 mA | | at most 10 mA | quiescent | extracted core |
| Largest quiescent drift from its 27 C value, -40 to 125 C | 1.94% | 2.29% (slow) | at most 8% | quiescent | extracted core |
| Least VCE of Q1, Q4 and the bank at quiescence | 0.557 V | 0.463 V (slow) | at least 0.45 V (project row) | quiescent | extracted core |
| Largest VPD change over -40 to 125 C, -4 to 6 dBm of output | 1.6 mV | 4.9 mV (fast) | at most 80 mV | detector | schematic |
| VPD at -4 and 6 dBm of output | 35 mV, 99 mV | | | detector | schematic |
| VPD settling, change over the last 4 ns of a level | 0.39 mV | 0.40 mV (slow) | at most 0.5 mV (project row) | detector | schematic |
| Replica error, 30 fixed-seed mismatch samples a point | 3.53% (sample 19) | 4.09% (fast, 125 C, sample 19) | at most 5% | replica | extracted core |
| Phase margin of the reference loop, VBC 0.10 to 0.30 V | 73.4 deg | 70.3 deg (fast, -40 C) | at least 45 deg | refloop | schematic |
| Large-signal gain at -10 dBm of input, from power-up | 18.1 dB | 14.0 dB (slow, 125 C) | at least 11 dB | whole | extracted core |
| Start-up, VCC at 90% until the current stays within 2% | 0.12 us | 0.28 us (slow, -40 C) | at most 10 us | whole | extracted core |
| Gain of the model at the P1dB drive against the transistors | not built | | within 0.5 dB | model | |
| EVM of 64-QAM OFDM at 3 dB back-off | not built | | at most 4% (stretch) | model | |

The mean replica error over the 270 samples is 0.93%. The rows still open are
listed in signoff/pending.
The datasheet, doc/datasheet.rst, gives every row with its source and run, and the curves behind them.

## Drawn core

pa_core (the cascode, the linearizer and the replica) is drawn by one klayout.db
script, layout/pa_core.py, from the kit's npn13G2 cell and PCells. It is 702 um by
355 um (249,000 um2), passes the kit's DRC deck with no violation and matches its
schematic in LVS under `signoff run signoff/pa_core.toml`. Every testbench of the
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
| VBC | analog in | 0.10 to 0.30 V, nominal 0.25 V, pulled down on chip |
| TEST | logic in | 0 or VCC, high selects test mode |
| VPD | analog out | drives 1 Mohm in parallel with 2 pF |
| ITEST | analog | test mode: forced to 0.8 V, the replica current flows out of the pin; normal mode: off |
| VCC | supply | 1.4 to 1.6 V |
| GND | ground | one ground for taps and emitters |

## Use

Two commands set the project up and check it:

- `make` draws pa_core, runs the whole-circuit bench at the nominal operating
  point (VCC 1.5 V, VBC 0.25 V, TEST low, 27 C, typical) through
  `signoff sim`, and prints its figures.
- `make test` makes a Python venv with numpy, scipy, pytest and matplotlib,
  draws pa_core, runs the pytest tests of the measurement scripts, then
  `signoff run` on every configuration in signoff/, and prints signoff/pending.

.ci/run calls `make test` and prints its wall and CPU time.

| Target | What it does |
|---|---|
| `make bench BENCH=compression CORNER=slow` | one bench at one locked corner through `signoff sim` |
| `make layout` | writes build/gds/pa_core.gds (never committed) |
| `make picture` | redraws doc/plots/pa_core_layout.png |
| `make crossings` | each block's shortest bench at the crossing corners of signoff/crossings/crossings.toml |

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
| layout/ | pa_core.py, the script that draws pa_core |
| benches/ | ngspice decks, one per bench |
| measure/ | measurement scripts that the benches run as their post step |
| tests/ | pytest tests of the measurement scripts; faults/ holds the planted faults |
| signoff/ | the sign-off configurations, the locked limits, the crossing corners and the pending list |
| doc/ | the design review table, the design notes and the plots |
