scoutpa
=======

2.45 GHz class-AB driver amplifier, hard macro for IHP SG13G2

Design
------

scoutpa amplifies a 2.45 GHz signal from a 50 ohm source into a 50 ohm load.
A cascode of npn13G2 transistors drives the load through a lumped low-pass match.
The base bias of the output transistor comes from an active bias linearizer, which raises the bias as the drive rises and so moves the 1 dB compression point towards saturation.
A reference turns the voltage on VBC into a temperature-flat current for the linearizer, which holds the quiescent current flat from -40 to 125 C.
A base-collector diode detector reports the output level on VPD.
In test mode a bank of output-transistor copies sends 1/100 of the output-stage current out of ITEST, so that a production tester can read the bias with a DC meter.

::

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

The drawn core pa_core holds pa_cascode, pa_linearizer and pa_replica.
pa_shell holds everything around it: pa_bias_ref with its op-amp pa_opamp, pa_detector, the match capacitors and the coils.
The coils are lumped models with a Q of 10 and are placed outside the core.

Output stage
~~~~~~~~~~~~

Q1, the common-emitter transistor, is 100 npn13G2 units of one emitter each.
The kit draws an area mismatch for every instance whatever its emitter count, so only many instances average it out, and the replica bank relies on that.
Qcb, the common-base transistor, is eight Nx = 4 devices.
Its base (CBB) sits one VBE plus 89% of the supply above it, set by an rppd divider over the diode XQS, and a 9.6 pF capacitor behind 10 ohm holds it at RF ground.
The divider needs no headroom of its own, so it still works at 1.4 V and -40 C, where Q1 keeps a VCE of 0.46 V (quiescent testbench, extracted layout, slow, in the sign-off run named under `Figures of the specification`_).
The collector swings above the BVceo of npn13G2, which the low base impedance of Qcb allows, and the collector-base peak stays well below BVcbo (see `Breakdown margins`_).

The output match is a low-pass network: a 2 nH choke with 2 pF at the collector, a 10 pF DC block, a 1.8 nH series coil and 1.3 pF at RFOUT.
It presents about 22 ohm to the collector at 2.45 GHz.
The 2 pF capacitor shorts the harmonics at the collector, without which the collector rang near the third harmonic in saturation.
A 2 kohm and 0.2 pF feedback path from OUT to BASE and a 150 ohm input shunt hold Rollett K above 1 from 0.1 to 10 GHz.

Linearizer
~~~~~~~~~~

The linearizer keeps the reference circuit's rectifying Q4, whose base C1 holds at RF ground, but mirrors Q4 from its own diode Q3 instead of from Q2.
The reference's stack of two base-emitter drops cannot be biased from a 1.4 V supply, and the folded Q2/Q4 form fails the cases DR2 and R2-1 of the design review.
Q3, with R2Y in its base lead, takes the roles of the reference's Q2 and R2, and there is no level shifter.
IREF enters node X through R1 (190 ohm) and feeds Q2, 12 diode-connected units with R2 (0.75 kohm) in their base lead.
Q2 is the mirror reference of Q1, which X drives through the 89 ohm ballast XRB1.
A fixed share of IREF (about 44 uA) leaves the IREF pin through RY into Q3, four diode-connected units, which bias Q4 (one unit).
C2 couples the swing on BASE into the emitter of Q4, which R3 returns to GND, so the base-emitter junction of Q4 rectifies the input.
A PMOS mirror returns the collector current of Q4 into X at 1:20, so the rise of the mean current in Q4 under drive raises the current in Q2 and with it the base bias of Q1.
The mirror's gate settles with a time constant of 1.9 to 2.5 ns at every corner and temperature (extracted layout, AC impedance of the gate in copies of the sparam testbench at commit 2b6d300), so the bias follows the envelope of a 20 MHz channel more closely than the 11 to 13 ns of the first drawn core.

Rule (1) of the reference circuit ("High-Linearity and Temperature-Insensitive 2.4 GHz SiGe Power Amplifier with Dynamic-Bias Control", Hua et al., sections III.A and III.B) is applied with Q3 and R2Y in place of the reference's Q2 and R2, A_E(Q4)/A_E(Q3) = R2Y/((beta4 - 1) R3).
beta4 is 756 at tt, 27 C, read on one npn13G2 unit held at the terminal voltages of Q4 (quiescent testbench, extracted layout, in the sign-off run named under `Figures of the specification`_), so A_E(Q4)/A_E(Q3) = 1/4 and R2Y = 58.5 kohm give R3 = 310 ohm.
The project row rule_ratio holds the ratio of the two sides at tt, and the VBE difference of Q3 and Q4 that the same testbench prints at every corner and temperature is given in the design notes of the linearizer.
Q4 is biased from Q3 behind C1, which the return does not reach, so the only loop left runs through RY. Its gain at quiescence is 0.02 to 0.05 (quiescent testbench, extracted layout, every corner and temperature, signoff sim run build/run/datasheet-short).
The compression testbench also simulates the same cascode and match on a plain diode mirror with the linearizer's own R1, R2, CX and ballast, so that the gain of the technique is measured in every run.

Bias reference
~~~~~~~~~~~~~~

pa_bias_ref forces VBC across Rref (3.33 kohm of rppd) with the op-amp pa_opamp and a PMOS pass device, and a PMOS mirror ten times the pass device sources IREF.
IREF is 0.75 mA at VBC 0.25 V and follows VBC at 3.0 mA/V.
The op-amp is a current-mirror OTA with a PMOS input pair in weak inversion, whose common-mode range reaches 0.30 V at 1.4 V and -40 C.
The gate capacitance of the pass device and the output mirror sets the dominant pole of the loop.
A 100 kohm pull-down on VBC turns the bias off when the pin is left open.
The temperature coefficient of rppd is not compensated, and IREF moves by at most 1.75% over -40 to 125 C (biasref_dc testbench, schematic, in the design notes of the bias reference).

Power detector
~~~~~~~~~~~~~~

The detector senses OUT through a 35 fF capacitor.
The base-collector junction of XQD, whose base and emitter are shorted, conducts on the positive peaks, and its mean current through a 4 kohm load sets VPD.
The bias of the diode comes from a divider over XQDC, a base-emitter-shorted device of twice the area of XQD, so the quiescent level and the rectified part of VPD move in opposite directions over temperature and nearly cancel near 0 dBm of output.
The 4 kohm load and the 2 pF of the pin load set a time constant of about 9 ns.
The detector takes under 0.8% of the output power at -4 dBm, where its share is largest (block testbench, schematic, in the design notes of the detector).

Replica test mode
~~~~~~~~~~~~~~~~~

With TEST high, a bank of 100 npn13G2 units, one for each unit of Q1, runs from BIAS, which is X behind its own ballast XRBT, equal to XRB1.
The bank is interleaved with Q1 in one common-centroid array, so that both see the same gradients.
Its collector current (about 7 mA) is divided by 100 in a degenerated sg13_hv PMOS mirror and sourced out of ITEST into the tester, which holds the pin at 0.8 V.
The bank's bases reach BIAS through a transmission gate that carries only the base current.
With TEST low the bank's bases are pulled to GND and the divider's gate to VCC, so test-mode parts draw under 0.1 uA and ITEST carries only leakage.
Test mode adds the bank's current to the supply current.

Drawn core
~~~~~~~~~~

pa_core is drawn by the klayout.db script layout/pa_core.py from the kit's npn13G2 cell and PCells.
It is 702 um by 355 um, passes the kit's DRC deck with no violation and matches its schematic in LVS.
Every part of its N+ active outside NWell lies within 20 um of a substrate tie (rule LU.b, measured at every part by layout/latchup.py in `make layout`).
Every testbench simulates the core as Magic extracts it, with wiring capacitance, except the detector testbench, which holds the core as its schematic because the specification holds VPD on schematic transistors, and the plain-diode-mirror copy of the cascode in the compression testbench.

.. figure:: plots/pa_core_layout.png

   pa_core as drawn: the linearizer (west), the output array with Q1, the replica bank and Q2 (middle), and the replica divider and switches (east). Drawn by `make picture` from layout/pa_core.py.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 50 28

   * - Pin
     - Kind
     - Function
     - Range and load
   * - RFIN
     - RF in
     - amplifier input, DC-blocked on chip
     - 50 ohm source, 2.45 GHz
   * - RFOUT
     - RF out
     - amplifier output, DC-blocked on chip
     - 50 ohm load
   * - VBC
     - analog in
     - bias control, sets IREF at 3.0 mA/V, 100 kohm to GND on chip
     - 0.25 V, where every row holds (see `VBC range`_); the reference loop is stable from 0.10 to 0.30 V
   * - TEST
     - logic in
     - high selects test mode
     - 0 or VCC
   * - VPD
     - analog out
     - detector output, rises with output power
     - drives 1 Mohm in parallel with 2 pF
   * - ITEST
     - analog
     - test mode: sources 1/100 of the output-stage current; normal mode: off
     - forced to 0.8 V in test mode
   * - VCC
     - supply
     - supply of every block
     - 1.4 to 1.6 V
   * - GND
     - ground
     - one ground for the emitters and the substrate taps
     -

Operating conditions
--------------------

The rows of the specification are judged over the conditions below.
The nominal operating point is VCC 1.5 V, VBC 0.25 V, TEST low and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Condition
     - Range
     - Note
   * - Supply VCC
     - 1.4 to 1.6 V
     - 1.5 V nominal
   * - Temperature
     - -40 to 125 C
     - 27 C nominal
   * - VBC
     - 0.25 V
     - the rows are signed off at 0.25 V alone and hold on a 0.05 V grid only there (see `VBC range`_)
   * - Frequency
     - 2.45 GHz
     - S-parameters from 0.1 to 10 GHz
   * - Source and load
     - 50 ohm
     -
   * - Input drive
     - up to 4 dBm available
     - top of the compression sweep

The sign-off corners pair each MOS corner with the passive and HBT corner of the same direction and one supply:

.. list-table::
   :header-rows: 1
   :widths: 12 12 26 12 38

   * - Corner
     - MOS
     - Passives and HBT
     - VCC
     - Corner temperature
   * - tt
     - tt
     - typical
     - 1.5 V
     - 27 C
   * - slow
     - ss
     - wcs
     - 1.4 V
     - -40 C
   * - fast
     - ff
     - bcs
     - 1.6 V
     - 125 C

The rows that name their temperatures (gain, P1dB, Rollett K, AM-PM, the replica error, the whole-circuit rows and the reference loop) run at -40, 27 and 125 C at every corner.
The quiescent and detector testbenches sweep the temperature inside the deck, and the other rows run at the corner temperature.

Figures of the specification
----------------------------

The tables below hold every row of the specification (the locked limits of scoutpa and pa_core) and the project's own rows.
Worst is the worst value over the corners and temperatures that the run folders hold, Where gives its corner and temperature and how many of the row's points the folders cover, and Run names the folder that gave the worst value.
Source says what was simulated: extracted layout means pa_core as Magic extracts it, with the blocks around it (pa_bias_ref, pa_opamp, pa_detector, the coils and the match) as schematics, and schematic means that the whole circuit is simulated from its schematics.
The tables are generated by doc/datasheet_figures.py from the spec/values.csv of the run folders that it names, and from their report.json, where there is one, for the status.
Run with no arguments, it reads the sign-off run folders build/signoff/scoutpa and build/signoff/pa_core.

The present tables come from the sign-off run of .ci/run on a clean clone of commit a258ad4 under taskset -c 0,1 (build/signoff/scoutpa).
In that run every row was met except the stretch rows ampm and evm, which gate nothing, and both planted faults were caught, so it ended in SIGNOFF PASS.
pa_core's own row comes from the signoff run of signoff/pa_core.toml in the same .ci/run.

.. include:: datasheet_figures.rst

Characteristics
---------------

Gain and phase
~~~~~~~~~~~~~~

.. figure:: plots/gain_phase.png

   Gain and phase change against output power at tt (27 C), slow (-40 C) and fast (125 C), at the point of the worst AM-PM (fast, -40 C, dashed) and at the point of the least P1dB (slow, 125 C, dashed), with the output P1dB marked by a cross. Compression testbench, extracted layout, the sign-off run of .ci/run on a clean clone of commit a258ad4 under taskset -c 0,1 (build/signoff/scoutpa).

Detector
~~~~~~~~

.. figure:: plots/detector_vpd.png

   VPD against output power at -40, 27 and 125 C at tt and at the corner of the largest vpd_drift (fast, dashed). The shaded band is the -4 to 6 dBm range of the vpd_drift row. Detector testbench, schematic, the sign-off run of .ci/run on a clean clone of commit a258ad4 under taskset -c 0,1 (build/signoff/scoutpa).

Quiescent current
~~~~~~~~~~~~~~~~~

The quiescent testbench settles scoutpa from -40 to 125 C in 13 steps but prints only the current at 27 C (iq_ma) and the largest drift from it (drift_pct).
The curve below therefore takes the supply current with no RF from the whole-circuit testbench, which settles scoutpa after its supply ramp at each corner and temperature and prints that current as iq_ma before the first TEST or RF event.

.. figure:: plots/quiescent.png

   Supply current with no RF against temperature at tt, slow and fast. Whole-circuit testbench, extracted layout, the sign-off run of .ci/run on a clean clone of commit a258ad4 under taskset -c 0,1 (build/signoff/scoutpa).

Gain expansion and AM-PM
~~~~~~~~~~~~~~~~~~~~~~~~

The class-AB stage expands before it compresses.
The compression testbench reads the expansion as the largest rise of the gain above its value at -24 dBm of input, up to the input P1dB (gain_expansion_db), AM-PM as the largest phase change over the same drives (ampm_deg), and the largest second and third harmonics over the same drives (harmonic2_max_dbc and harmonic3_max_dbc).
Its levels are still settling, so it reads the expansion about 0.3 dB below the settled value of the record "Bias settling under a stepped tone" (make record-settling).
The specification's stretch row for AM-PM (at most 5 deg) is missed at 6 of 9 points (every fast point, tt at -40 and 27 C, slow at -40 C), and the expansion is far above the design target of 0.5 dB, so both stay in signoff/pending.

.. include:: datasheet_points_linearity.rst

Model and EVM
~~~~~~~~~~~~~

The behavioural model (the design note "Behavioural model") is fitted at each corner to a sweep of the compression bench's own levels on the extracted core, and judged against two drive levels that it did not fit: its own input P1dB and 3 dB below it, where the EVM is read.
The errors are the model's gain and phase less the transistors'; the gain error at P1dB is the row model_gain (at most 0.5 dB) and is given as a magnitude.
The EVM is that of a 64-QAM OFDM stream of 20 MHz with a 9.6 dB crest factor, predicted by the model at 3 and 6 dB back-off of the average output from the single-tone output P1dB, and the back-off at which it falls to 4% is found by the model.
The table comes from the sign-off run of the clean-clone .ci/run of commit a258ad4 under taskset -c 0,1 (build/signoff/scoutpa).
The model lies within 0.004 dB and 0.03 deg of the transistors at P1dB and within 0.004 dB and 0.02 deg 3 dB below it, and within 0.055 dB and 0.66 deg of every compression level up to 4 dBm (the design note "Behavioural model", section The model over its whole curve).
The EVM misses the stretch row at every corner.
Ideal memoryless limiters with no AM-PM that are flat from small signal up to compression give 5.3 to 14.0% with the same stream at 3 dB back-off (record "EVM floor of ideal limiters").
Curves that meet 4% exist, with a gain plateau 0.8 to 0.95 dB under the small-signal gain, but that shape would break the p1db and main rows (DR22 of the design review table), so the row is out of reach within the locked rows.

.. include:: datasheet_points_model.rst

Harmonics at P1dB
~~~~~~~~~~~~~~~~~

The compression testbench reads the second and third harmonics of RFOUT at the held level whose input power lies nearest the input P1dB, relative to the fundamental of the same level (harmonic2_dbc and harmonic3_dbc, with the output power of that level as harmonic_pout_dbm).
The levels near P1dB are 1.5 to 2 dB of input apart.
The harmonics are those that reach the 50 ohm load through the low-pass match.

.. include:: datasheet_points_harmonics.rst

Supply current at back-off
~~~~~~~~~~~~~~~~~~~~~~~~~~

The compression testbench reads the mean supply current of scoutpa at 3 dB of input back-off from the input P1dB (icc_backoff_ma), interpolated linearly in input power between the held levels.
The lowest level of the sweep (-24 dBm available) gives the current with almost no drive for comparison (icc_low_drive_ma).

.. include:: datasheet_points_backoff.rst

Breakdown margins
-----------------

The collector of Qcb swings above the BVceo of npn13G2, which the specification expects, because the base of Qcb is held at RF ground (9.6 pF behind 10 ohm), and BVceo is defined with the base open.
The specification therefore holds the collector-base peak against BVcbo.
The kit gives these values for npn13g2 in the SG13G2 Process Specification (Rev. 1.2, section 3.1, npn13g2), measured on a device of 0.07 um by 0.9 um of emitter:

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Parameter
     - Min
     - Target
     - Condition
   * - BVceo (NPN13G2_BVCEO)
     - 1.4 V
     - 1.6 V
     - extrapolated from the collector characteristic at 0.3 to 0.75 mA/um2
   * - BVcbo (NPN13G2_BVCBO)
     - 3.8 V
     - 4.8 V
     - emitter open, 0.1 uA

The compression testbench prints the largest collector-emitter voltage (vce_peak_v, OUT against MID) and collector-base voltage (vcb_peak_v, OUT against CBB) of Qcb over every level of the sweep, up to 4 dBm of available input.
The testbench prints no peak for Q1, whose collector is the emitter of Qcb (MID).

.. include:: datasheet_points_peaks.rst

Quiescent current under mismatch
--------------------------------

At typical, the replica testbench takes a second operating point in normal mode (TEST low, no RF) for each of its 30 fixed-seed mismatch samples and prints the supply current there as iq_ma.
The specification bounds the quiescent current at 10 mA at typical, 1.5 V and 27 C with nominal models, and the table gives its spread under mismatch.

.. include:: datasheet_points_spread.rst

VBC range
---------

Every figure of this datasheet except those of the reference loop is taken at VBC 0.25 V, the nominal operating point.
IREF follows VBC at 3.0 mA/V, and the output-stage current follows IREF, so gain, P1dB, the quiescent current and the VPD curve all move with VBC.
The phase margin of the reference loop holds over the whole 0.10 to 0.30 V range of the pin (the ref_stability row).

`make record-vbc` runs the sparam and quiescent testbenches and the reference loop at the three corners with VBC at 0.10 to 0.35 V in 0.05 V steps, and writes the VBC range record (from build/run/records-vbc at commit 96b4240).
On that grid every row holds at every corner only at 0.25 V.
At 0.20 V the gain at slow, 125 C falls to 10.0 dB, under the 11 dB row, and at 0.35 V the quiescent current at typical reaches 12.1 mA and the headroom at slow falls to 0.443 V.
At 0.10, 0.15 and 0.30 V the quiescent testbench lost its operating point at one temperature at tt, which is listed in signoff/pending.
The compression testbench was not run over VBC, so P1dB is known at 0.25 V only.
