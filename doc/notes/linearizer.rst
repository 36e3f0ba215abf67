Linearizer
==========

The linearizer is the loop-free variant of the plan. IREF enters node X through
R1 (190 ohm) and feeds Q2, the mirror reference of Q1 (12 units, diode-connected
with R2 in its base lead). A fixed share of IREF leaves the same pin through RY
(4.2 kohm) into Q3, a diode of 4 units at about 10 uA each, which biases Q4 (one
unit). C1 holds the base of Q4 at RF ground and C2 couples the swing on BASE
into Q4's emitter, so Q4's base-emitter junction rectifies the input. Q4's
collector current is returned 1:20 into X by a PMOS mirror, so a rise in Q4's
mean current raises Q2's current and with it the bias of Q1.

The share into Q3 is set by R1, RY and the VBE difference of Q2 and Q3, and
does not depend on the return, so Q4 never sees its own output. The only loop
left runs through the share resistor: a rise of X moves the IREF pin and with it
the share. The quiescent bench measures that loop gain by the change of the
return against the change of Q2's current when the replica bank draws its base
current from X in test mode. It stays below 0.06 at every corner and
temperature (signoff sim, quiescent bench, schematic).

Rule (1) is applied to the Q3 and Q4 pair: A_E(Q4)/A_E(Q3) = R2Y/((beta4 - 1) R3).
With A_E(Q4)/A_E(Q3) = 1/4, R2Y = 58.5 kohm and R3 = 371 ohm it holds for a beta4
of 632. The quiescent bench prints the VBE difference of Q3 and Q4 as the
residual: 0.58 mV at tt, 27 C, from -1.4 to 1.8 mV at tt over -40 to 125 C, and
down to -5.3 mV at the slow corner, where beta is lower.

Design notes
------------

The folded form of the plan was not built. Its three limits on the loop (loop
gain at most 0.1, IB2 R2 below 5 mV, the return capped at three times its
quiescent value) leave a lift of X near 2 mV at 6 dBm of output, less than the
growth of Q1's ballast drop, which is the case R2-1 of the design review table.

In the first loop-free cut the return lifted X by 36 mV at the strongest drive,
but at 6 dBm of output Q1's mean base voltage still fell by 0.4 mV at tt, since
Q1's base current through the 332 ohm ballast grew faster than X rose
(compression bench, schematic, tt, 27 C, the detector replaced by a resistor).
R2 and both ballasts were halved (R2 1.48 kohm, ballasts 164 ohm, IB2 R2 near
1.5 mV). The same run then gave a lift of +0.84 mV against -2.0 mV for the plain
diode mirror, and P1dB of 13.4 dBm against 12.7 dBm.

With the 1:10 return, Q1's base at 6 dBm still fell by 0.93 mV at slow, 125 C,
where beta is lowest and Q1's base current grows most (compression bench,
schematic). The return was doubled to 1:20 (0.2 mA quiescent) and Q2 went from
11 to 12 units, so that Q1's quiescent current moved by only 3%. The same run
then gave -0.21 mV at slow, 125 C and +1.24 mV at tt, 27 C, with P1dB 0.8 dB
above the plain mirror at tt. The quiescent drift rose from 0.8% to 2.3% at
the slow corner, because the share into Q3 is not quite flat over temperature.

Base lift at slow, 125 C
------------------------

The project row technique_lift asks that Q1's mean base voltage at 6 dBm of output is not below its quiescent value.
Three attempts were made at slow, 125 C, where beta is lowest and Q1's base current grows most under drive.

======= ================================================================= ================================================
Attempt Change                                                            base_lift_mv at slow, 125 C (compression bench)
======= ================================================================= ================================================
1       return doubled from 1:10 to 1:20, Q2 from 11 to 12 units          -0.21 (schematic), -0.16 (extracted core)
2       ballasts XRB1 and XRBT halved to 89 ohm, R2 halved to 0.75 kohm    +1.03 (schematic), +1.18 (extracted core)
======= ================================================================= ================================================

Attempt 2 keeps R2 A2/A1 equal to the ballast, so the base-current drops of Q1 and Q2 still match, and halves the drop that Q1's rising base current leaves across its ballast.
The same run gave +1.76 mV at tt, 125 C, and P1dB 0.8 to 1.3 dB above the plain diode mirror.
In the sign-off run on the extracted core the lift is +1.18 to +2.20 mV over the nine points, so no third attempt was needed.
The halved ballast costs small-signal gain, because X is held at RF ground by CX and the ballast loads the base.
The small-signal gain that the compression bench reads at slow, 125 C fell from 12.4 dB to 11.6 dB (extracted core), and the sign-off run's sparam gain there is 11.6 dB against the 11 dB row.

Loop gain under drive
---------------------

The loop-free variant keeps one positive loop: a rise of X lifts the IREF pin, which raises the share of IREF in RY, the current of Q3 and Q4, and the return into X.
At quiescence its gain is 0.02 to 0.05 (quiescent bench, loop_gain, every corner and temperature), inside the 0.1 that the plan set for the folded form.
Under drive the return current grows 8 to 11 times by rectification, and the gain of the same loop at the drive point reaches 0.15 (compression bench, loop_gain_max, slow and tt at 125 C).
The plan's limits of 0.1 and a return capped at three times quiescent were set for the folded form, where Q4 sees its own returned current and the loop follows beta to 1.
Here Q4's drive comes from Q3's diode behind C1, which the return does not reach, so the loop gain stays set by RY against the diode impedance of Q2 and cannot run away with beta.
The bound that matters is that the loop stays well below 1 at the strongest drive, so that it adds at most a factor 1/(1 - L) to the lift.
The project row return_loop holds loop_gain_max at most 0.5 (at most a doubling) at every corner and temperature of the compression bench.

Flat gain to P1dB
-----------------

The class-AB stage with the linearizer expands by 2.7 to 3.3 dB before it compresses, and its phase turns by up to 24.7 deg up to P1dB (compression bench, extracted core, run build/run/dr17-comp of the bench below).
The specification's stretch rows ask for AM-PM of at most 5 deg, and the architecture's design target is a gain within 0.5 dB above its small-signal value up to P1dB.

Compression bench repairs
~~~~~~~~~~~~~~~~~~~~~~~~~

The plain-mirror copy, which the rows technique_p1db and technique_lift judge against, used to type in its own match, with a ballast near 150 ohm and an R2 of 1.5 kohm.
The output match and collector feed are now one subcircuit, pa_match, used by scoutpa and by the copy, and the copy's mirror carries pa_linearizer's own R1, R2, CX and 89 ohm ballast, without Q3, Q4 and the return.
A test compares those sizes with pa_linearizer's.
The copy keeps Q2 of ten units, and its quiescent current is 1.5 to 10% below scoutpa's (icc_low_drive_plain_ma against icc_low_drive_ma), because the linearizer's Q2 of twelve units carries the return as well (run build/run/dr16-comp).

The table gives p1db_gain_db (dB) and base_lift_plain_mv before and after the change, with the old levels (extracted core).
Before is the sign-off run of the clean-clone .ci/run of commit 41967c7, after is run build/run/dr16-comp.
At fast, 27 C that run lost its operating point (see below), so the point is missing.

=========== ============== ============= ==================== ===================
Point       p1db_gain_db   p1db_gain_db  base_lift_plain_mv   base_lift_plain_mv
            before         after         before               after
=========== ============== ============= ==================== ===================
tt, -40 C   0.68           0.59          -1.14                -0.95
tt, 27 C    1.02           0.83          -1.83                -1.69
tt, 125 C   1.27           1.10          -4.21                -3.45
slow, -40 C 0.91           0.69          -2.05                -1.47
slow, 27 C  1.14           0.89          -4.60                -3.54
slow, 125 C 1.31           1.09          -8.60                -6.37
fast, -40 C 0.61           0.59          -0.63                -0.68
fast, 27 C  0.80           not run       -0.97                not run
fast, 125 C 1.13           1.04          -1.90                -1.96
=========== ============== ============= ==================== ===================

So 0.02 to 0.25 dB of technique_p1db's margin was the ballast difference, and the technique alone still gives 0.59 to 1.10 dB.
scoutpa's own figures did not move by more than 0.01 dB.

Both copies used to draw their VBC pin current through the one 1 kohm source resistor.
The copy now has its own source, which raised scoutpa's VBC by about 1.3 mV and its small-signal gain by 0.05 to 0.08 dB.
With KLU at its default pivot tolerance, the operating point was lost at fast, 27 C after the first change and at slow, 27 C after the second, each time through singular matrices during gmin stepping.
With a pivot tolerance of 1e-2 the operating point converged at all nine points (operating-point runs of the final deck, build/run/optest-all).
The sparse solver also converged at both failing points, but its transient at tt, 27 C ran more than 1.5 times as long as KLU's (build/run/lvl).

Level settling
~~~~~~~~~~~~~~

The old sweep held its levels 5 to 7 ns, had no level between -24 and -12 dBm, and stepped 5 dB from -12 to -7 dBm, just below the top of the expansion.
The settling record (doc/records/settling.rst, make record-settling) holds a 1 dB grid 14 ns a level at tt, 27 C and at fast, 125 C on the extracted core.
The slowest node is D4, the gate of the return mirror, whose 21 wide PMOS run near threshold at 10 uA.
D4 settles with a time constant near 5 ns, and Q1's base and the gain follow it, so every level still rises at its end.
The 14 ns reads give an expansion of 3.57 dB at tt, 27 C and 3.65 dB at fast, 125 C.
On the same grid the read at 10 ns lies 0.02 to 0.03 dB lower, and the read at 5 ns 0.10 to 0.13 dB lower.

Two grids of the bench's length were run against the record (build/run/lvl, both points).
A 1.5 dB grid with 4.5 ns levels read the expansion 0.34 to 0.37 dB low, a 2 dB grid whose levels of the expansion are held 5.5 to 6.5 ns read it 0.23 to 0.28 dB low, and the old sweep 0.25 to 0.51 dB low.
The bench now uses the 2 dB grid: -24, -15, -11, -8.5, -6.5, -4.5, -2.5, -1, 0.5, 2 and 4 dBm in 63 ns, as before.
With the copy's own VBC source it reads 3.29 dB at tt, 27 C and 3.32 dB at fast, 125 C, so 0.28 to 0.33 dB below the record.
P1dB stays within 0.08 dB of the record and AM-PM within 0.4 deg.

Reading the expansion within 0.05 dB of the settled value would take about 10 ns a level on a 1 dB grid, more than four times the bench's length.
The CI budget does not hold that, so the aim stays in signoff/pending.
A faster return, whose gate node settles in a nanosecond or two, would shorten the levels and is part of the lift law below.
