Production tester limits
========================

The production tester reads scoutpa with DC meters and one 2.45 GHz tone.
It checks the detector by reading VPD at three levels of the tone in normal mode, and the bias by reading the replica current out of ITEST in test mode.
The limits for both come from the project's own testbenches.
`make tester` runs the detector and replica testbenches at the three locked corners into build/tester with one `signoff sim` call, and tester/limits.py then prints every limit with its guard band and its source.

Test conditions
---------------

Both tests hold the conditions of the testbenches: VCC at the corner's supply, VBC at 0.25 V through 1 kohm, 50 ohm on RFIN and RFOUT, and VPD loaded by 1 Mohm in parallel with 2 pF.

====== ========== ============================== ================= ===============================
Test   TEST       RF                             ITEST             Meter reads
====== ========== ============================== ================= ===============================
VPD    low (0 V)  2.45 GHz at 0, 3 and 6 dBm     1 kohm to GND     VPD
                  into 50 ohm at RFOUT
ITEST  high (VCC) off                            forced to 0.8 V   current sourced out of ITEST
====== ========== ============================== ================= ===============================

In the VPD test the tone is set by the power that RFOUT delivers into 50 ohm, as in the specification's VPD row, and VPD is read once it has settled.
VPD settles in about 9 ns after a step of the tone (Power detector, Design), and on the 40 ns levels of the detector testbench it moved by at most 0.22 mV over the last 4 ns (row detector_settled, in the run below).
In the ITEST test the tester forces the pin to 0.8 V and measures the current that the pin sources.
A meter that counts the current into the pin as positive reads the values below negated, with low and high exchanged.

Tone levels
-----------

The levels are 0, 3 and 6 dBm of output power.
They lie inside the -4 to 6 dBm range over which the specification holds VPD, and at each of them VPD rises by at least 5.1 mV/dB in every run, so the 1 mV of the meter is worth at most 0.2 dB of tone level.
Below 0 dBm the slope falls, to 2.6 mV/dB at -4 dBm (slow, 125 C), where the meter's error alone would be worth 0.4 dB.

The levels are set at the output because the gain moves with the corner and temperature.
At 0 dBm of output it spans 13.6 dB (slow, 125 C) to 19.0 dB (fast, -40 C) in the `make tester` run of commit 8108e71.
A tone set at the source would spread the output level by about 5.4 dB, which is close to 30 mV of VPD at 0 dBm and wider than the windows below, so those windows do not apply to it.

The testbench holds six input levels 3.6 dB apart, and VPD bends upward against output power in dBm.
The script therefore reads VPD at a tone level from a cubic in dBm through the four held levels nearest to it.
Straight lines between neighbouring levels, as the detector measurement uses for the vpd_drift row, read VPD up to 2.8 mV high at these levels (fast, 27 C, 6 dBm).
The slopes, gains and interpolation errors of this section come from the `make tester` run of commit 8108e71; the VPD limits below have moved by at most 0.4 mV since.

Limits
------

The table below was printed by tester/limits.py on build/signoff/scoutpa, the folder of the sign-off run of the clean-clone .ci/run of commit a258ad4, whose detector and replica testbenches are those that `make tester` runs.
The VPD figures come from the schematic of pa_core, the ITEST figures from its extracted layout.
Least and greatest give the spread over the runs.
Low and high are the limits with the guard band added, rounded outward to 0.1.

::

  scoutpa tester limits from build/signoff/scoutpa

  VPD with TEST low and a 2.45 GHz tone, its level the output power into 50 ohm at RFOUT

    tone      low     high    least  greatest   guard  least at, greatest at
     dBm       mV       mV       mV        mV      mV
       0     44.9     56.5    48.89     52.53    3.90  slow 125 C, fast 125 C
       3     62.2     77.7    67.37     72.53    5.16  slow 125 C, fast 125 C
       6     85.0    107.9    91.82    101.10    6.75  slow -40 C, fast 125 C

  guard band: 1 mV of meter accuracy, plus 0.5 dB of tone-level accuracy at the steepest run, as the change of VPD that it makes at that level
  from: bench detector, pa_core schematic, nominal models (no mismatch), -40 27 125 C in one run a corner, 9 points
  corners: tt (tt, 1.5 V), slow (ss, 1.4 V, res wcs, cap wcs, hbt wcs), fast (ff, 1.6 V, res bcs, cap bcs, hbt bcs)

  ITEST with TEST high, ITEST forced to 0.8 V and no RF, as current sourced out of the pin

      low     high    least  greatest   guard  least at, greatest at
       uA       uA       uA        uA      uA
     60.4     93.7    61.42     92.62    1.00  slow -40 C sample 11, fast 125 C sample 26

  guard band: 1 uA of meter accuracy
  from: bench replica, pa_core extracted from its layout, mismatch samples 1 to 30, -40 27 125 C, 270 runs
  corners: tt (tt, 1.5 V), slow (ss, 1.4 V, res wcs, cap wcs, hbt wcs), fast (ff, 1.6 V, res bcs, cap bcs, hbt bcs)

The ITEST spread is mostly the output-stage current itself, which moves with process, supply and mismatch, while the replica followed it within 4.07% in every run (row replica_error, fast, 125 C, sample 19).

Guard bands
-----------

The VPD guard band is 1 mV of meter accuracy plus the change of VPD for a tone 0.5 dB off its level, taken from the steepest run at that level, so that a part read with the meter and the tone both at the edge of their accuracy still falls inside the window.
The ITEST guard band is 1 uA, 1.1 to 1.6% of the current, for the accuracy of the DC current meter.
These three figures are the project's assumptions for the tester, not figures from a tester's data sheet, and are held as METER_MV, TONE_DB and METER_UA in tester/limits.py.

Running
-------

`make tester` takes about 27 minutes with two runs at a time, the default, and TESTER_JOBS sets another count of parallel runs.
It prints the summary of `signoff sim` (also kept in build/tester.log) and then the limits.
It fails if a run failed, a row of the two testbenches was missed, or the script failed, and it still prints what it could.
The script reads an existing folder again without simulating::

  build/venv/bin/python tester/limits.py build/tester

For a folder with fewer runs, --corner, --temperatures and --samples name what it holds.
The script stops with a message and a non-zero exit on a missing folder or run, a missing figure line, a value that it cannot read, a run that is not expected, a run at another temperature than its folder names, runs of one corner at different settings, a mix of schematic and extracted cores, a VPD that does not rise with output power, a negative ITEST, and a tone level outside the swept range.
tests/test_tester.py checks it on a small run tree built from tests/cases/tester_*.

What was run
------------

The run above simulated the detector testbench once at each locked corner, each run covering -40, 27 and 125 C, with nominal models on the schematic of pa_core and its estimated wire loads.
It simulated the replica testbench in test mode for 30 fixed-seed mismatch samples at each corner and temperature, 270 operating points on the extracted pa_core, none of which converged only by ngspice's transient fallback.
All three rows that these testbenches carry were met: vpd_drift (4.88 mV worst, fast), replica_error (4.09%) and detector_settled (0.40 mV, slow).

These were not run, so the limits do not cover them:

- the detector under mismatch, so the VPD windows hold no part-to-part spread of XQD against XQDC or of the divider
- the detector on the extracted core
- a process corner at another supply than its own (tt only at 1.5 V, ss at 1.4 V, ff at 1.6 V), and the crossing corners
- ITEST forced to anything but exactly 0.8 V, so the force accuracy of the tester is not in the guard band
- the settling of ITEST after TEST rises, which a run outside the project's testbenches put at 0.11 us to within 1% (Replica, Results)
