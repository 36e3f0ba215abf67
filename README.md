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

RESULTS_TABLE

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
