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
The quiescent bench reads beta4 on one npn13G2 unit held at the terminal
voltages of Q4 and prints the ratio of the two sides, with R2Y and R3 from
copies of their drawn geometries. At tt, 27 C beta4 is 756, so A_E(Q4)/A_E(Q3)
= 1/4 and R2Y = 58.5 kohm give R3 = 310 ohm, and the ratio is 1.000. The bench
also prints the VBE difference of Q3 and Q4 as the residual, which is -0.002 mV
at tt, 27 C and moves from 1.28 mV at -40 C to -2.06 mV at 125 C. At 27 C the
slow corner reads a beta4 of 426 and the fast corner 1405, so the ratio is 0.56
and 1.88 there, and the residual runs from 0.06 to -6.09 mV
(slow) and from 2.05 to 0.44 mV (fast) over -40 to 125 C (quiescent bench,
extracted core, sign-off run of the clean-clone .ci/run of commit a96bf31).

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
The record "Bias settling under a stepped tone" (make record-settling) holds a 1 dB grid 14 ns a level at tt, 27 C and at fast, 125 C on the extracted core.
The slowest node is D4, the gate of the return mirror, whose 21 wide PMOS run near threshold at 10 uA.
D4 settles with a time constant near 5 ns, and Q1's base and the gain follow it, so every level still rises at its end.
The 14 ns reads give an expansion of 3.57 dB at tt, 27 C and 3.65 dB at fast, 125 C.
On the same grid the read at 10 ns lies 0.02 to 0.03 dB lower, and the read at 5 ns 0.10 to 0.13 dB lower.

Two grids of the bench's length were run against the record (build/run/lvl, both points).
A 1.5 dB grid with 4.5 ns levels read the expansion 0.34 to 0.37 dB low, a 2 dB grid whose levels of the expansion are held 5.5 to 6.5 ns read it 0.23 to 0.28 dB low, and the old sweep 0.25 to 0.51 dB low.
The bench now uses the 2 dB grid: -24, -15, -11, -8.5, -6.5, -4.5, -2.5, -1, 0.5, 2 and 4 dBm in 63 ns, as before.
With the copy's own VBC source it reads 3.29 dB at tt, 27 C and 3.32 dB at fast, 125 C, so 0.28 to 0.33 dB below the record.
P1dB stays within 0.08 dB of the record and AM-PM within 0.4 deg.

On the core before the faster return, reading the expansion within 0.05 dB of the settled value would have taken about 10 ns a level on a 1 dB grid.
The return's gate now settles about five times faster (section Return speed), and the record was made again on that core (make record-settling at commit d1ff7b3).
Its reads at 7, 10 and 14 ns agree within 0.002 dB, with an expansion of 3.560 dB at tt, 27 C and 3.670 dB at fast, 125 C.
The compression bench, unchanged in its levels, reads 3.518 dB and 3.643 dB there in the sign-off run of the clean-clone .ci/run of d1ff7b3, so 0.042 and 0.027 dB below the record, inside the 0.05 dB aim.

Return speed
~~~~~~~~~~~~

The return mirror's gate D4 is loaded by the gates of the diode and its twenty copies.
With 16/1 um devices at 10.7 uA the diode's transconductance is only about 90 uS (VSG near 0.84 V at tt, 27 C), so D4 had a time constant of 11 to 13 ns, not the 5 ns that the earlier reading of the settling record suggested.
At a fixed VSG the time constant scales with the number of copies plus one times the square of the gate length, whatever the current, so the levers are the gate length and the ratio.
The time constant is measured on the extracted core in a copy of the sparam deck with both ports in 50 ohm, as the -3 dB frequency of D4's node impedance (1 A of AC into D4), and checked by the 63% time of a 0.5 uA step into D4.

Three attempts were made, each drawn, DRC clean and LVS matched (run folders ``build/run/return-a1/t1-*``, ``build/run/cost/a2-*`` and ``build/run/cost/a3-*``, not kept):

======== ============================================================================================ ================ ==========================================================================================================================================================================================================================================
Attempt  Change                                                                                       D4 time constant Result
======== ============================================================================================ ================ ==========================================================================================================================================================================================================================================
1        11 PMOS of 14/0.45 um (1:10) at 29 uA, RY 1.04 kohm so that Q3 runs at Q4's density          1.0 to 1.4 ns    compression at slow, -40 C stopped with a time step too small at 58.5 ns, the quiescent operating point at fast, 125 C was lost with every node NaN, and so was one replica sample; drift 5.6% at slow against 2.3%, Q4's headroom 0.458 V
2        three Q4 units at Q3's density (32 uA), R3 124 ohm, 7 PMOS of 18/0.45 um (1:6), RY as before not measured     S21 at slow, 125 C 10.59 dB, under the 11 dB row: Q4's emitter node falls from 325 to 108 ohm, so C2 takes 6.6 mS from BASE against 2.9 mS
3 (kept) 21 PMOS of 5/0.45 um (1:20) at 10.7 uA, everything else as before                            1.89 to 2.55 ns  every row met at the nine points
======== ============================================================================================ ================ ==========================================================================================================================================================================================================================================

Attempt 2 could keep BASE's load only with C2 cut to about 0.48 pF, which leaves 0.62 of the base swing on Q4's emitter instead of 0.97 and so about a third of the lift, and attempt 1 moves the share of IREF into Q3 from 44 to 125 uA, which is where its drift and its lost operating points come from.
The kept mirror has the least width that leaves Q4 about 0.47 V at 1.4 V and -40 C, since a narrower diode is faster but needs more VSG.
The table below gives it with R3 at 371 ohm. With R3 at 310 ohm Q4 runs at 10.85 uA (a copy of the quiescent testbench, tt, 27 C, extracted core), and the AC figures are 1.86 to 2.52 ns over the nine points (copies of the sparam testbench at commit 2b6d300, build/run/tau-after).
The 1.5 ns aim is therefore missed by 0.4 to 1.0 ns with this topology and is listed in signoff/pending.

=========== ====================== =====================
Point       Before, AC / step (ns) After, AC / step (ns)
=========== ====================== =====================
tt, -40 C   not run                2.02 / 2.01
tt, 27 C    11.57 / 10.99          2.15 / 2.10
tt, 125 C   not run                2.41 / 2.33
slow, -40 C 10.97 / 10.56          2.15 / 2.10
slow, 27 C  not run                2.27 / 2.18
slow, 125 C not run                2.55 / 2.41
fast, -40 C not run                1.89 / 1.89
fast, 27 C  not run                2.01 / 2.00
fast, 125 C 12.87 / 11.88          2.26 / 2.22
=========== ====================== =====================

Compression testbench at the nine points, extracted core, as P1dB (dBm) / expansion (dB) / AM-PM (deg) / technique_p1db (dB) / technique_lift (mV).
Attempt 2 was not run there, since its S21 already missed the gain row.
The last column is the kept mirror with R3 at 310 ohm (sign-off run of the clean-clone .ci/run of commit a96bf31).

=========== ================================= ================================= =================================
Point       Attempt 1                         Attempt 3 (kept)                  R3 at 310 ohm
=========== ================================= ================================= =================================
tt, -40 C   13.82 / 3.06 / 15.6 / 0.45 / 3.12 13.95 / 3.22 / 15.7 / 0.57 / 3.54 13.95 / 3.25 / 15.8 / 0.58 / 3.66
tt, 27 C    13.64 / 3.32 / 8.4 / 0.67 / 3.66  13.76 / 3.52 / 8.4 / 0.79 / 3.94  13.76 / 3.56 / 8.5 / 0.79 / 4.04
tt, 125 C   13.28 / 3.30 / 4.6 / 0.95 / 4.97  13.39 / 3.57 / 4.4 / 1.06 / 5.22  13.38 / 3.60 / 4.5 / 1.05 / 5.35
slow, -40 C stopped (time step too small)     12.47 / 3.25 / 6.3 / 0.64 / 4.29  12.46 / 3.29 / 6.4 / 0.64 / 4.47
slow, 27 C  11.95 / 3.01 / 2.7 / 0.71 / 3.85  12.03 / 3.34 / 2.4 / 0.79 / 4.56  12.02 / 3.37 / 2.5 / 0.78 / 4.77
slow, 125 C 11.54 / 3.01 / 2.2 / 0.91 / 4.70  11.61 / 3.45 / 1.7 / 0.98 / 5.53  11.60 / 3.47 / 1.7 / 0.97 / 5.76
fast, -40 C 14.97 / 2.94 / 24.2 / 0.48 / 2.51 15.09 / 3.01 / 24.6 / 0.60 / 2.69 15.10 / 3.04 / 24.6 / 0.61 / 2.76
fast, 27 C  14.88 / 3.33 / 16.4 / 0.58 / 3.19 15.02 / 3.45 / 16.6 / 0.71 / 3.30 15.03 / 3.47 / 16.6 / 0.72 / 3.35
fast, 125 C 14.72 / 3.53 / 9.2 / 0.89 / 4.46  14.86 / 3.64 / 9.2 / 1.03 / 4.40  14.86 / 3.67 / 9.3 / 1.03 / 4.46
=========== ================================= ================================= =================================

The figures of attempt 3 against the core before it (signoff sim runs on the extracted core, ``build/run/cost/a3-*``, and the sign-off run of the clean-clone .ci/run of 88e1d03):
the quiescent current at tt, 27 C is 8.95 mA against 8.96 mA, the drift 2.02, 2.36 and 1.84% at tt, slow and fast against 1.94% at tt and at most 2.29% before, and the headroom 0.4627 V at slow (Q1; Q4 0.4695 V against 0.4716 V).
S21 at slow, 125 C is 11.62 dB against 11.63 dB and K at least 2.48.
P1dB is 11.61 dBm at worst (slow, 125 C), technique_p1db 0.57 to 1.06 dB, technique_lift 2.69 to 5.53 mV, return_loop at most 0.18 and the replica error at fast, 125 C 4.07% against 4.09%.
The lift grows because each level now ends closer to its settled bias.

With D4 settled, the compression levels still move at -15 and -11 dBm: the gain by 0.10 to 0.16 dB over the last 2 ns of those 5.5 ns levels and the return current by 3 to 5% (tt, 27 C and slow, 125 C).
That is Y, the base of Q4, which Q3 restores only through its 58.5 kohm base lead, so the levels keep their length.

Mechanism
~~~~~~~~~

Single-point runs of the compression bench on the schematic core (fast, -40 C and tt, 27 C, run folders ``lin-s1-*``) confirm the architecture's reading in part.
The plain-mirror copy expands by 1.5 to 2.1 dB on its own while its base falls, and the linearizer's lift adds about 1.3 dB to that.
AM-PM belongs to the stage: the plain copy turns by -25.7 deg against scoutpa's -27.4 deg at fast, -40 C and 4 dBm, and by -9.4 against -11.3 deg at tt, 27 C, so the lift law accounts for less than 2 deg.

The phase turns where the collector reaches the cascode's voltage limit, not where Q1's mean current grows fastest.
At fast, -40 C the phase is -0.8 deg at -12 dBm of input (8.6 dBm of output) and -16.5 deg at -7 dBm (14.1 dBm of output).
Already at -12 dBm the trough of OUT is 0.64 V against CBB at 1.52 V, so Qcb's base-collector junction is forward biased by 0.83 V and MID falls from 0.50 to 0.16 V.
The divider sets CBB to one VBE plus 89% of the rest of the supply, only 80 mV below VCC at 1.6 V and -40 C.
Split by stage at fast, -40 C and 4 dBm, Q1's transconductance turns the phase by -8.7 deg, Qcb's current transfer by -12.1 deg and the input by -6.2 deg, and the load adds nothing.

The schematic reads the small-signal gain 0.5 to 0.7 dB above the extracted core and AM-PM between 0.9 deg below and 2.5 deg above it, so the attempts below are compared with a schematic base run.
The run folders named ``lin-*`` were made in a scratch copy of the tree at commit 40249a4 and its successor and are not kept.

Budget of the levers
~~~~~~~~~~~~~~~~~~~~

The budget was drawn up before the attempts, from single-point trials on the schematic core (5 ns levels about 1.5 dB apart, run folders ``lin-t-*``) and from analysis.
Expansion and AM-PM are given at tt, 27 C and fast, -40 C, the gain at slow, 125 C (rows gain and main, today 0.63 dB above 11 dB on the extracted core), and headroom as vce_min_v at slow (row headroom, at least 0.45 V).

============================================ ============= ============== ===================== ============= ========== ===========
Lever                                        Expansion     AM-PM (deg)    Gain at slow, 125 C   P1dB (dBm)    Headroom   Source
                                             (dB)                                                             (V)
============================================ ============= ============== ===================== ============= ========== ===========
none (schematic base)                        3.42 / 2.99   10.4 / 23.9    12.30 dB              13.9 / 15.3   0.4625     trials
CB divider 3.7 times softer, same ratio      3.41 / 3.12   7.5 / 18.0     unchanged             13.4 / 15.3   0.4557     trials
CB divider 7 times softer, 91%               3.41 / 3.12   6.5 / 15.1     12.29 dB              13.0 / 15.2   0.4614     trials
CB divider lower (69%)                       3.41 / 3.21   6.7 / 16.0     -0.06 dB              13.2 / 15.2   0.355      trials
CB base from an ideal 1.35 V source          - / 3.29      - / 49.5       -                     -             -          trial
Q2 of 11 units (Iq 9.4 mA), soft divider     -0.36 / -0.39 6.8 / 16.0     +0.60 dB              unchanged     0.4605     trials
ballasts 300 ohm, R2 2.5 kohm                - / 2.59      - / 22.1       +1.4 dB at fast -40   15.0          not run    trial
C2 halved (soft divider at 93%)              - / 2.96      - / 16.1       unchanged             15.2          -          trial
no lift at all (plain copy)                  2.1 / 1.7     9.4 / 23.5     -                     -             -          trials
2f0 trap in place of the 2 pF at OUT         3.73 / -      5.9 / -        -0.3 dB               13.7          -          trial
load line 30 ohm in place of 22 ohm          unchanged     onset 1.35 dB  +1.35 dB              -1.35 dB      unchanged  analysis
                                                           lower in Pout
degeneration 30 ohm a unit (0.3 ohm in all)  about -0.5    unchanged      -0.55 dB              -             -2.2 mV    analysis
degeneration for gm RE near 1 (3.5 ohm)      flat          -              about -5 dB           about 7       -23 mV     DR14
input shunt 83 ohm in place of 150 ohm       -             about -1 at    part of the 2.4 dB    -             -          analysis
                                                           fast -40       gained earlier
capacitance at the base falling with drive   -             needs 0.4 to   -                     -             -          analysis
                                                           0.6 pF
============================================ ============= ============== ===================== ============= ========== ===========

Only the common-base bias moves AM-PM by much, and nothing but removing the expansion's cause moves the expansion by more than 0.4 dB.
The 2f0 trap drove Qcb's collector-emitter peak to 5.1 V, and 7.0 V with the lower divider, against a BVcbo near 3.8 V, so it was dropped.
The fast, -40 C trap run stopped with a time step too small at 77 ns.
A capacitance at the base that cancels 12 to 19 deg at fast, -40 C would over-compensate slow, 125 C, which needs under 4 deg.
Emitter degeneration was left out because the small values do little and the large ones cost the gain and the headroom (DR14), so the emitters stay at ground and the headroom bench still reads VCE against ground correctly (DR15).

Attempts at the AM-PM row
~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt ran the compression bench of this note at the nine points on the schematic core (run folders ``lin-base-comp`` and ``lin-a*-comp``), the quiescent bench at slow for headroom and the sparam bench for the gain and k.
The cells give ampm_deg, gain_expansion_db, gain_ss_db, p1db_dbm, p1db_gain_db and base_lift_mv.

======= =======================================================================
Attempt Change
======= =======================================================================
1       common-base divider XRTOP 1.6 kohm and XRBOT 16.9 kohm in place of 300 ohm and 2.4 kohm
2       attempt 1 with XRTOP 1.55 kohm, and Q2 of 11 units in place of 12
3       XRTOP 2.5 kohm and XRBOT 33.8 kohm (CBB at one VBE plus 93% of the rest), Q2 of 11 units
======= =======================================================================

=========== ========================== ========================== ========================== ==========================
Point       Schematic base             Attempt 1                  Attempt 2                  Attempt 3
=========== ========================== ========================== ========================== ==========================
tt, -40 C   16.2 2.93 17.50 14.16      10.9 2.97 17.50 13.75      10.9 2.60 18.06 13.74      9.8 2.59 18.06 13.53
            0.79 1.56                  0.85 1.54                  0.82 1.37                  0.83 1.36
tt, 27 C    10.4 3.16 15.64 13.89      6.9 2.97 15.64 13.11       6.9 2.68 16.23 13.12       6.3 2.68 16.23 12.82
            0.93 1.42                  1.07 1.40                  1.04 1.25                  1.04 1.25
tt, 125 C   7.5 3.12 13.37 13.48       5.7 3.19 13.37 12.53       5.8 2.86 14.00 12.53       5.5 2.85 13.99 12.15
            1.15 1.96                  1.24 1.89                  1.20 1.52                  1.15 1.51
slow, -40 C 8.8 2.90 16.50 12.61       6.0 2.78 16.50 11.88       6.0 2.37 17.05 11.91       5.5 2.34 17.05 11.67
            0.79 1.90                  0.81 1.87                  0.81 1.71                  0.79 1.70
slow, 27 C  5.3 2.98 14.65 12.18       3.6 3.00 14.64 11.20       3.6 2.69 15.22 11.22       3.4 2.69 15.22 10.88
            0.94 1.42                  0.93 1.40                  0.92 1.10                  0.85 1.09
slow, 125 C 4.2 3.08 12.38 11.77       operating point lost       time step too small        3.7 2.68 12.96 10.14
            1.15 1.73                                             at 58.5 ns                 0.86 1.32
fast, -40 C 23.9 2.73 18.38 15.29      16.4 2.84 18.38 15.20      16.4 2.51 18.94 15.19      14.7 2.52 18.95 15.08
            0.80 1.15                  0.80 1.14                  0.78 0.97                  0.78 0.97
fast, 27 C  16.6 3.17 16.53 15.18      10.7 3.10 16.53 14.73      10.7 2.66 17.13 14.71      9.6 2.58 17.13 14.46
            0.87 1.28                  1.03 1.26                  0.98 1.12                  1.02 1.11
fast, 125 C 11.4 3.23 14.28 14.91      8.4 3.11 14.28 14.16       8.3 2.81 14.91 14.14       7.8 2.82 14.91 13.82
            1.08 1.70                  1.31 1.65                  1.25 1.29                  1.27 1.28
=========== ========================== ========================== ========================== ==========================

================================= ============== ============== ============== ==============
Other figures                     Base           Attempt 1      Attempt 2      Attempt 3
================================= ============== ============== ============== ==============
vce_min_v at slow                 0.4625         0.4614         0.4605         0.4598
iq_ma at tt, 27 C                 not run        8.76           9.42           9.40
s21_db at slow, 125 C             12.30          12.29          12.90          12.89
k_min, worst of nine points       -              2.22           2.15           2.15
loop_gain_max, largest            0.183          not run        not run        0.194
model EVM at 3 dB back-off, tt    15.4%          14.9%          14.7%          14.7%
model EVM, slow                   15.3%          15.0%          14.8%          14.8%
model EVM, fast                   15.3%          stopped        stopped        stopped
================================= ============== ============== ============== ==============

The model bench ran on the schematic core of each design at its three corners (run folders ``m-*``).
At fast the transistor sweep of attempts 1 to 3 stopped with a time step too small near 24 ns on a Qcb unit, so no EVM was obtained there, which is a third sign that the soft divider is hard on the solver.

Attempt 3 cuts AM-PM from 4.2 to 23.9 deg to 3.4 to 14.7 deg and the expansion by about 0.4 dB, and it meets 5 deg at slow, 27 and 125 C only.
On the schematic it holds the rows gain, kfactor, p1db, main, startup, iq_typ, iq_drift, ref_stability, technique_p1db (at least 0.78 dB), technique_lift (at least 0.97 mV), return_loop and headroom, and replica_error at tt, 27 C without mismatch (0.11%).
Its P1dB falls by up to 1.6 dB, to 10.1 dBm at slow, 125 C, and Qcb's peaks rise to 2.89 V collector-emitter and 2.16 V collector-base.
Attempts 1 and 2 lost the solution at slow, 125 C, which shows that a high-value divider sits close to the edge of convergence there.

Attempt 3 is not carried into the core.
It has not been drawn, extracted or run with mismatch and the detector, its model sweep stopped at fast, and with its base fed from about 2.3 kohm, Qcb near its peak voltages needs a breakdown review.
The soft divider also puts a time constant near 20 ns on CBB (2.3 kohm against the 9.6 pF bypass), which adds memory under an OFDM envelope that the memoryless model cannot show.
The AM-PM figures themselves are settled: a run with 20 ns levels at tt, 27 C read 7.53 deg against 7.54 deg with 5 ns levels.

Why the row is out of reach
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast, -40 C the phase passes 5 deg at 10.5 dBm of output in the base design and 10.7 dBm in attempt 3, where the gain still stands 2.7 and 2.4 dB above its small-signal value.
Even with a gain held flat at its peak up to a P1dB 1 dB below it, AM-PM at P1dB would be 19.4 deg (base) and 11.6 deg (attempt 3) at fast, -40 C, and 9.0 and 4.2 deg at tt, 27 C.
Flat gain alone therefore does not close the fast corner, whose floor with the output stage of attempt 3 is 11 to 12 deg.
At that P1dB, Q1's transconductance contributes about -7 deg, Qcb's current transfer -3.5 deg and the input -3.4 deg, and Q1 runs into saturation with MID down to 0.08 V.
Lowering it asks for more voltage room at the collector, from a common-base bias that does not follow VCC (one VBE plus 0.45 V) or a different harmonic termination that keeps Qcb below its breakdown.
The ampm row and the design target of flat gain stay in signoff/pending with these figures.
