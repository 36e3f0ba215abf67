Kit note: operating points and npn13G2 self-heating
===================================================

Every operating point of scoutpa fails plain Newton from ngspice's start values and is found by dynamic gmin stepping.
The cause lies in the kit's npn13G2 model as ngspice 45 evaluates it, not in a node of the circuit without a DC path, so the benches keep gmin stepping and the replica bench goes to it straight away (``.options noopiter``).
A chip-level simulation of scoutpa will meet the same behaviour.

Mechanism
---------

npn13G2 is a VBIC card with self-heating, with a thermal node of its own for each instance.
From ngspice's start values every base-emitter junction sits near 0.9 V, which means milliamperes in devices that run at 10 to 70 uA.
The thermal equation is soft against the electrical ones (rth is 11.3 kK/W for one emitter, 88 uW/K), so a Newton step cancels much of the current error by cooling the device rather than by lowering its junction voltage.
ngspice limits each step of the thermal node to about 100 K but puts no floor under its value, so within a few iterations a device falls below 0 K.
The model then takes pow() and log() of a negative T/Tnom, and every node of the next solution is NaN.
ngspice's guard against a NaN iterate (DEVlimitlog) acts only the first time in a process, so later operating points of the same run have no guard at all.

In a replica sample at tt, 27 C on the extracted core, Q3 (the four-emitter diode that biases Q4) reaches -58 K at the twelfth iteration of the test-mode operating point and every node is NaN from the thirteenth, while Q4 and some bank devices are driven to several hundred kelvin.
The nodes B3 and D4 both have DC paths.
The device temperatures were read at each iteration from the arguments of the model's pow() and log() calls, since the ngspice build carries no symbols.

The kit's PSP model of the sg13_hv devices has no Newton step limiting either, so MOS nodes can move by tens of volts in one iterate.
The reference loop of pa_bias_ref alone needs about 320 plain Newton iterations from 0 V, or does not converge with its pin held, and a start value of 0.6 V on the pass gate in pa_bias_ref brings it to about 30.
That start value moves no figure of the benches, which reach the operating point through gmin stepping either way.

Smallest deck
-------------

doc/kit/hbt_cold_nan.sp holds a 44 uA source, a diode-connected npn13G2 with a 58.5 kohm base lead (Q3) and an npn13G2 follower on the diode (Q4), with gmin stepping, source stepping and the transient operating point turned off.
``make kit-newton`` runs it three ways and prints the iteration count and v(y):

============================================== =================== ==========
Variant                                        Newton iterations   v(y)
============================================== =================== ==========
as drawn                                       101, every node NaN none
selft=0 on Q4                                  9                   0.770004 V
both thermal nodes started at 0 (``.nodeset``) 11                  0.770003 V
============================================== =================== ==========

Q4 falls from 300 K to 261, 361, 160, 60 and -40.6 K over its first nine loads.

Start values in the benches
---------------------------

A nodeset of 0 on every thermal node of the extracted core, with 0.66 V on D4 and 0.6 V on MID, lets a replica sample at tt, 27 C converge by plain Newton in 98 iterations against 1108 through gmin stepping, with the same figures (error_pct 0.140706 against 0.140712 %).
It saves no time, because each iteration then costs about 50 ms instead of about 4 ms, and at tt the quiescent bench with the same start values still failed plain Newton at 9 of its 14 operating points.
The thermal nodes are named after the extracted devices, which Magic renumbers with every layout, so such start values could not stand in a fixed deck either.
Source stepping in place of gmin stepping fails on the same replica sample.

Iterations of one replica sample, tt, 27 C, on the extracted core of commit d079103 (direct ngspice runs of the deck that ``signoff sim`` wrote):

========================================== =============================== =============
Operating points                           Iterations (test + normal mode) Analysis time
========================================== =============================== =============
plain Newton, then gmin stepping           646 + 686 = 1332                4.94 s
gmin stepping straight away (``noopiter``) 545 + 563 = 1108                4.12 s
plain Newton from the start values above   49 + 49 = 98                    4.89 s
========================================== =============================== =============

The real fix is a floor on the device temperature in ngspice's VBIC, with a NaN guard that acts on every operating point, or a thermal node that starts at the ambient temperature until the electrical solution has converged.
