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
