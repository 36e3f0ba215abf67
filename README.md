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

  pa_core = pa_cascode + pa_linearizer + pa_replica
  scoutpa = pa_core + pa_bias_ref + pa_detector + match capacitors + lumped coils (Q = 10)
```

## Results at typical

Every figure below comes from the schematic transistors of every block (no
layout is drawn yet), at the typical corner: tt process, typical passives and
HBT, VCC 1.5 V, VBC 0.25 V, 27 C. Each was printed by the named bench under
`signoff sim` on this netlist, and `signoff run` in CI runs the same decks.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Small-signal gain at 2.45 GHz | 16.3 dB | at least 11 dB | sparam |
| Least Rollett K, 0.1 to 10 GHz | 2.42 | above 1 | sparam |
| Output P1dB into 50 ohm | 13.9 dBm | at least 5 dBm | compression |
| Output P1dB under a plain diode mirror | 13.1 dBm | below the linearized P1dB | compression |
| Saturated output power | 14.1 dBm | | compression |
| AM-PM up to P1dB | 10.1 deg | at most 5 deg (stretch, missed) | compression |
| Rise of Q1's mean base voltage at 6 dBm of output | +1.24 mV (plain mirror: -2.01 mV) | at least 0 | compression |
| Peak collector voltage, peak Qcb collector-base voltage | 2.20 V, 1.51 V | well below BVcbo | compression |
| Quiescent supply current, no RF | 8.78 mA | at most 10 mA | quiescent |
| Largest quiescent drift from its 27 C value, -40 to 125 C | 1.88% | at most 8% | quiescent |
| Largest VPD change over -40 to 125 C, -4 to 6 dBm of output | 3.9 mV | at most 80 mV | detector |
| VPD at -4 and 6 dBm of output | 55 mV, 153 mV | | detector |
| Replica error, worst of 30 fixed-seed mismatch samples | 3.22% | at most 5% | replica |
| Phase margin of the reference loop, VBC 0.10 to 0.30 V | 73.4 deg | at least 45 deg | refloop |
| Large-signal gain at -10 dBm of input, from power-up | 19.6 dB | at least 11 dB | whole |
| Start-up, VCC at 90% until the current stays within 2% | 0.12 us | at most 10 us | whole |
| Gain of the model at the P1dB drive against the transistors | not built | within 0.5 dB | model |
| EVM of 64-QAM OFDM at 3 dB back-off | not built | at most 4% (stretch) | model |

Over all three corners and -40, 27 and 125 C, the same runs give a gain of at
least 13.1 dB, K of at least 1.97, P1dB of at least 11.6 dBm (slow, 125 C),
a drift of at most 2.3%, a VPD change of at most 4.7 mV, a replica error of at
most 3.61% (270 samples), a phase margin of at least 70.3 deg and a start-up of
at most 0.28 us. The rows still open are listed in signoff/pending.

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

- `make` runs the whole-circuit bench at the nominal operating point (VCC 1.5 V,
  VBC 0.25 V, TEST low, 27 C, typical) and prints its figures.
- `make test` runs the pytest tests of the measurement scripts, then
  `signoff run` on every configuration in signoff/, and prints signoff/pending.

`make bench BENCH=compression CORNER=slow` runs one bench at one of the locked
corners outside sign-off. The nominal operating point is written once, in
benches/nominal.inc.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2
PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib
(.ci/run installs them in a venv), and `signoff`, the sign-off command.
`signoff run` prints its verdict on its last line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which holds every row and part not met or not built yet, each
with its reason.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | one block per SPICE file, pa_core.sp and scoutpa.sp above them |
| benches/ | ngspice decks, one per bench, and the runner for runs outside sign-off |
| measure/ | measurement scripts that the benches run as their post step |
| tests/ | pytest tests of the measurement scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
