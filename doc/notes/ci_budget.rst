CI budget
=========

`make test` runs the pytest tests and then `signoff run` on every configuration in signoff/.
crossing_ss_bcs and pa_core run side by side with half the cores of the process's CPU affinity each, then scoutpa runs with all of them, so no core is shared by two configurations.
The two short ones are mostly single runs in a row (an extraction, DRC, LVS and one quiescent run), which leave a core idle when each has all of them.
On 2 cores they took 353 s and 230 s one after another in the clean-clone run of commit f16bd0b, and 314 s and 275 s side by side, one core each, in that of commit 41967c7.
The project's limits are 90 minutes of `.ci/run` on a clean clone under `taskset -c 0,1` and 150 CPU-minutes of `make test` on 8 cores, faults included.
The aim is 80 minutes and 135 CPU-minutes, which leaves room for the flat-gain work and the next drawn block.
.ci/run prints the wall and CPU time of `make test`, and `make test` prints the wall time of each sign-off run.

Final runs
----------

Each run is `.ci/run` on a clean clone with an empty HOME and a copy of the shared documents beside it.
The clone of commit d063f8f is the run before this work, on 8 idle cores and under `taskset -c 0,1` (six other simulations used the other cores during part of it).
The two runs of commit 41967c7 ran at the same time, one under `taskset -c 0,1` and one under `taskset -c 2-7`, so each had the other's load beside it; an 8-core run alone was not made.

=============================== ================ ================ ================ ================
Figure                          d063f8f, 8 cores d063f8f, 2 cores 41967c7, 6 cores 41967c7, 2 cores
=============================== ================ ================ ================ ================
`make test` wall time           1934 s           6762 s           2221 s           5124 s
`make test` CPU-minutes         198              208              162.0            158.3
crossing_ss_bcs wall time       379 s                             308 s            314 s
pa_core wall time               260 s                             172 s            275 s
scoutpa wall time                                                 1870 s           4772 s
scoutpa faults wall time        372 s                             258 s            519 s
=============================== ================ ================ ================ ================

Run-minutes of the scoutpa benches, summed over each bench's runs from its deck to its last file, so that they hold the time a run waited for a core as well:

================ ====== ================ ================ ================
Bench            Runs   d063f8f, 8 cores 41967c7, 6 cores 41967c7, 2 cores
================ ====== ================ ================ ================
compression      9      71               51.4             54.5
replica          270    38               24.9             22.8
whole            9      24               21.6             20.4
detector         3      20               21.6             20.3
model            3      12               13.1             11.6
quiescent        3      13               7.8              7.4
sparam           9      1                1.1              0.7
refloop          9      0.1              0.1              0.1
Rref fault       3                       6.9              12.0
================ ====== ================ ================ ================

The crossing's one quiescent run took 3.9 run-minutes and pa_core's nine sparam runs 1.0 in the six-core run.

Both runs of commit 41967c7 passed, with SIGNOFF PASS for crossing_ss_bcs, pa_core and scoutpa, both planted faults of scoutpa and the one of pa_core caught, and the stretch rows ampm (24.8 deg) and evm (15.3%) printed as missed.
Under `taskset -c 0,1`, `make test` took 85.4 minutes, inside the project's 90 minutes but over the aim of 80, and 158.3 CPU-minutes.
On six cores beside it, it took 162.0 CPU-minutes, over both 135 and 150; that run shared the machine's memory and caches with the two-core run, and an 8-core run alone was not made, so the figure on 8 idle cores is not known.
The budget stays open in signoff/pending.

Runs of commit 79ff959
----------------------

Commit 79ff959 carries the compression bench of the flat-gain work (the plain copy on pa_match with its own VBC source, new levels in the same 63 ns, KLU with a pivot tolerance of 1e-2) and the redrawn layout script, whose drawing is unchanged.
Its clean clone ran under `taskset -c 0,1` with the other cores busy with schematic runs on cores 2 to 7, and then alone on 8 cores, except for one pytest run of about 20 s on one core.

=============================== ================ ================
Figure                          79ff959, 8 cores 79ff959, 2 cores
=============================== ================ ================
`make test` wall time           1831 s           4253 s
`make test` CPU-minutes         132.9            129.4
crossing_ss_bcs wall time       279 s            303 s
pa_core wall time               159 s            269 s
scoutpa wall time               1504 s           3914 s
scoutpa faults wall time        230 s            515 s
=============================== ================ ================

================ ====== ================ ================
Bench            Runs   79ff959, 8 cores 79ff959, 2 cores
================ ====== ================ ================
compression      9      39.7             39.5
replica          270    20.4             19.0
whole            9      17.9             16.3
detector         3      19.2             17.7
model            3      10.0             9.4
quiescent        3      6.6              6.3
sparam           9      0.6              0.9
refloop          9      0.1              0.1
Rref fault       3      6.4              12.1
================ ====== ================ ================

Both runs passed, with SIGNOFF PASS for crossing_ss_bcs, pa_core and scoutpa and every planted fault caught.
`make test` took 70.9 minutes under `taskset -c 0,1`, inside the aim of 80 minutes, and 132.9 CPU-minutes on 8 cores, inside the aim of 135.
The benches of 41967c7 and 79ff959 simulate the same lengths, so most of the drop from the runs of 41967c7 comes from running without a second CI run beside them on the same machine.
The compression bench ran 39.5 run-minutes where it had run 54.5, with the same 63 ns a point.

Where the time goes
-------------------

Almost all of a run's time is device evaluation.
In the compression run at tt, 27 C, loading the matrix took 307 s of 383 s, factoring 38.5 s, solving 10.9 s and the truncation-error checks 7.3 s, over 22,975 time points of which 6,543 (28%) were rejected by the truncation-error control, with about 4.2 Newton iterations a point.
The rejections are not Newton failures: an 8 ns piece at 4 dBm gave the same counts with itl4 at 40 as at 10.
Fewer saved vectors would not help.
The whole bench's RF run and the detector bench show the same split (matrix load 108 s of 134 s and 88 s of 121 s a temperature).

The operating points of the replica bench fail plain Newton, on the extracted core and on the schematic alike, and complete through dynamic gmin stepping, and so do those of the quiescent bench and the whole bench's first run.
The first Newton iterate is already NaN: from the junction start voltages, the self-heating of Q3 and Q4 overflows at the high-impedance nodes B3 and D4 (the linearizer alone reproduces it, and not with selft=0).
The op-amp loop of the reference crawls on its own as well, with 465 to 527 plain Newton iterations.
A replica sample at tt, 27 C made 1332 iterations in its two operating points, and the 100 failed plain-Newton iterations of each, on NaN matrices, cost more than the gmin stepping that followed.

Trials
------

A first clean-clone run under `taskset -c 0,1`, of commit f16bd0b (the compression, whole and replica cuts below and the configurations one after another), was stopped 50 minutes in, inside scoutpa, because its run-minutes so far put its end near 93 minutes.
Its six-core twin took 2605 s and 173.4 CPU-minutes, with the quiescent bench still at 13.1 run-minutes.
That led to the last two cuts, the open VBC pin on the normal-mode copy of the quiescent bench and the short configurations side by side.

Each trial ran a copy of a deck that signoff had written, directly with ngspice, or one bench through `signoff sim`, with one to four other simulations beside it on the 8 cores.
Times are CPU seconds of the ngspice run.
Every trial simulates pa_core as extracted, with the blocks around it as schematics, except those of the detector bench, which runs on the core's schematic, and the plain-mirror copy of the compression bench, which is a schematic.

Compression, tt, 27 C (P1dB, its gain over the plain mirror, base lift, return loop gain and AM-PM):

========================== ====== ================ ======= ====== ========= ========= ====== =====
Deck                       Time   Points, rejected Gain dB P1dB   p1db_gain base_lift Loop   AM-PM
========================== ====== ================ ======= ====== ========= ========= ====== =====
gear, 16 ps (the old deck) 383    16432, 6543      14.871  14.018 0.961     1.938     0.1207 8.89
gear, maxord 3             380    16424, 6511      14.871  14.018 0.959     1.938     0.1208 8.89
gear, reltol 1e-5          failed
gear, trtol 3.5            427    20854, 7956      14.906  13.910 0.988     1.950     0.1238 8.38
trap, 16 ps                281    11704, 4757      14.910  13.974 0.982     1.991     0.1206 9.46
trap, 16 ps, chgtol 1e-13  231    9299, 3622       14.907  14.010 0.991     1.994     0.1189 10.02
trap, 16 ps, trtol 3.5     347    14902, 5772      14.922  13.880 0.998     1.986     0.1236 8.65
trap, 5 ps (kept)          306    15783, 2506      14.956  13.792 1.017     1.979     0.1261 8.39
trap, 4 ps                 325    18275, 2010      14.958  13.710 1.047     1.977     0.1284 7.70
========================== ====== ================ ======= ====== ========= ========= ====== =====

The run at reltol 1e-5 stopped with a time step too small on a Q1 unit of the core at 58.5 ns.
None of these runs is converged in its step.
From the 16 ps to the 5 ps and 4 ps ceilings every figure moves the same way: P1dB and AM-PM down, p1db_gain and the loop gain up, while the small-signal gain and the base lift have settled by 5 ps.
Against that trend the kept deck is nearer on every figure than the old one, which read P1dB about 0.2 dB high.
Its remaining error is estimated at 0.15 to 0.25 dB in P1dB and 1 to 2 deg in AM-PM, against 0.3 to 0.45 dB and 1.4 to 2.4 deg before.
Trap without a ceiling was cheaper but read AM-PM further off, and chgtol 1e-13 moved the figures against the trend, so both were dropped.
The plain-mirror copy still needs reltol 5e-5, and its share of the run was not measured.
The old and the kept deck at all nine points (build/run/lead-comp-gear with four runs at a time, build/run/cmp-final9 with two):

========= ================ ================ ================ ================ ================ ================ ==========
Point     Gain dB          P1dB dBm         p1db_gain dB     base_lift mV     Loop gain        AM-PM deg        Time s
========= ================ ================ ================ ================ ================ ================ ==========
tt -40    16.750 / 16.836  14.184 / 13.967  0.663 / 0.678    1.648 / 1.710    0.0929 / 0.0994  16.58 / 15.85    572 / 390
tt 27     14.871 / 14.956  14.018 / 13.792  0.961 / 1.017    1.938 / 1.979    0.1207 / 0.1261  8.89 / 8.39      482 / 324
tt 125    12.589 / 12.668  13.596 / 13.430  1.231 / 1.273    1.901 / 1.961    0.1497 / 0.1524  3.70 / 4.42      403 / 250
slow -40  15.700 / 15.787  12.747 / 12.525  0.877 / 0.909    1.829 / 1.850    0.1118 / 0.1187  6.57 / 6.22      551 / 337
slow 27   13.842 / 13.924  12.288 / 12.112  1.104 / 1.141    2.147 / 2.149    0.1467 / 0.1501  1.83 / 2.47      408 / 280
slow 125  11.560 / 11.636  11.829 / 11.714  1.267 / 1.315    1.066 / 1.127    0.1759 / 0.1770  0.99 / 1.62      343 / 230
fast -40  17.715 / 17.790  15.275 / 15.091  0.600 / 0.611    1.481 / 1.540    0.0843 / 0.0889  25.70 / 24.84    558 / 412
fast 27   15.830 / 15.903  15.279 / 15.033  0.764 / 0.803    1.406 / 1.476    0.1065 / 0.1119  17.66 / 16.66    489 / 354
fast 125  13.544 / 13.621  15.068 / 14.853  1.062 / 1.130    2.022 / 2.070    0.1326 / 0.1363  9.45 / 9.18      390 / 315
========= ================ ================ ================ ================ ================ ================ ==========

The time is that from the deck to the measurement's log, 4196 s against 2892 s in all.

The whole bench's RF run moved to trap for the burst, with the power-up run left on gear.
Against runs held to 3 ps steps, trap read the gain 0.003 dB off at tt, 27 C where gear was 0.03 dB off, and 0.07 dB against 0.12 dB at slow, 125 C, over a quarter fewer time points.
The power-up figures (start-up, the test-mode recoveries and both currents) came out the same, and the RF recovery within 0.05 ns.

========= ============================= =================
Point     gain_db, gear / trap          Time s, gear / trap
========= ============================= =================
tt -40    20.056 / 20.024               207 / 171
tt 27     18.073 / 18.045               171 / 136
tt 125    15.213 / 15.235               120 / 103
slow -40  19.118 / 19.090               175 / 146
slow 27   17.080 / 17.074               135 / 102
slow 125  14.033 / 14.085               105 / 87
fast -40  20.806 / 20.770               182 / 148
fast 27   18.810 / 18.779               170 / 135
fast 125  16.079 / 16.056               138 / 108
========= ============================= =================

The tt and slow rows come from build/run/lead-whole-gear and lead-whole-trap (two runs at a time, time from the deck to the measurement's log), the fast rows from direct ngspice runs of copies of the decks (CPU time).

The replica bench now goes straight to gmin stepping (`noopiter`), which skips the failed plain-Newton attempts, and takes its normal-mode operating point only at typical, the one locked corner at 1.5 V, because only the quiescent spread at typical uses it.
At tt, 27 C `noopiter` cut a sample from 1486 to 1290 iterations and from 13.6 s to 6.3 s of analysis, with every figure the same at the printed precision.
The normal-mode operating point took 1.8 s of 5.8 s (fast, 27 C, sample 7) and 2.0 s of 7.4 s (slow, 125 C, sample 3) of CPU time in direct runs of the decks of the clean-clone run.
All 270 samples converged with it (build/run/opa-noop270), none through the transient operating point, and the 30 samples at tt, 27 C gave the same figures as the old deck.
The worst error_pct is 4.0907% at fast, 125 C, sample 19, as before.
Dropped replica trials:

- Starting guesses on 16 bias nodes with KLU made a sample at tt, 27 C converge in 16 and 27 iterations, but only 14 of 30 samples ran without gmin stepping at 27 C, none at -40 C, and three samples at 125 C lost an operating point.
- Guessing the bases of Q1 and the bank as well brought the NaN back.
- A two-point DC sweep of TEST in place of the second operating point fell back to gmin stepping in 22 of 30 samples at tt, -40 C.
- Even with all 746 named nodes preset to the converged solution, plain Newton failed in 1000 iterations, so the stall is in the devices' internal nodes, which a nodeset cannot reach.

The quiescent bench solved a third copy of scoutpa, with its VBC pin open, at each of its 13 temperatures, although it reads that copy at 27 C alone.
It now opens the VBC pin of the normal-mode copy through 1 Tohm after the sweep, at 27 C, and takes one more operating point there.
At tt, slow and fast the run-minutes fell from 12.9 to 7.1 (build/run/lead-q-base and lead-q-open, three runs at a time), and every figure came out the same to the printed digits (bias_load_ua in its sixth).
The new bench converged at the six crossings of make crossings (build/run/lead-q-cross), with the planted Rref fault at tt, slow and fast (build/run/lead-q-fault, where iq_drift reads 26.2% to 27.2% and the fault is caught), and at tt with VBC at 0.10, 0.15 and 0.30 V (build/run/lead-q-vbc).
At ss_bcs_low and -25 C one operating point needed source stepping after both kinds of gmin stepping failed, and the figures there are those of the old bench in crossing_ss_bcs to the printed digits.
`noopiter` saved about 5% of the old bench's analysis at tt with figures within 1.3e-5, and `noopiter` with gminfactor 30 made no saving at tt, slow and fast (197 to 300 s), so neither was kept.
A DC sweep of temperature in 1 K steps fell back to gmin stepping at every point.

The detector bench is unchanged.
Its 8 ps ceiling sets 95% of the steps over the first four levels, not the detector's 9 ns time constant.
A 16 ps ceiling took as long (1176 rejected steps against 6 on the first level) and moved the output by -0.086 dB and VPD by -0.067 mV, and trap with 16 ps stopped with a time step too small on a Q1 unit at 125 C.

The model bench is unchanged.
On trap its sweep at fast stopped with a time step too small on a core npn13G2 at -5 dBm.
Against a sweep held to 3 ps steps at tt, its present sweep reads the gain 0.13 to 0.16 dB low at -24 and -16 dBm and 0.43 to 0.50 dB high from 1 to 8 dBm, with the phase 2 to 6 deg low, which the model's own accuracy work has to take up.

The detector measurement now fails when the levels of a run are not held equally long, since a run that stops inside its last level still ends on a shorter plateau that the settling check alone would pass.

Runs of commits 88e1d03 and cae1a5b
-----------------------------------

Commit 88e1d03 carries the model bench that sweeps the compression bench's own levels and holds a second drive level; cae1a5b changes only a record script after it.
The clean clone of 88e1d03 ran under `taskset -c 0,1` while `make record-vbc` ran on the other six cores; that of cae1a5b ran on 8 cores alone afterwards.

=============================== ================ ================
Figure                          cae1a5b, 8 cores 88e1d03, 2 cores
=============================== ================ ================
`make test` wall time           1887 s           4971 s
`make test` CPU-minutes         158.9            153.8
crossing_ss_bcs wall time       340 s
pa_core wall time               213 s
scoutpa wall time               1500 s           4648 s
=============================== ================ ================

================ ====== ================ ================
Bench            Runs   cae1a5b, 8 cores 88e1d03, 2 cores
================ ====== ================ ================
compression      9      44.6             45.4
replica          270    19.6             21.9
whole            9      22.5             19.5
detector         3      19.0             21.7
model            3      22.7             17.5
quiescent        3      6.9              7.5
sparam           9      0.8              0.7
refloop          9      0.1              0.1
Rref fault       3      7.8
================ ====== ================ ================

Both passed with SIGNOFF PASS for crossing_ss_bcs, pa_core and scoutpa and every planted fault caught.
The two-core run is inside the project's 90 minutes, but both runs are over its 150 CPU-minutes, so the budget is open again in signoff/pending.
The model grew by 12.7 run-minutes on 8 cores (10.0 in the 8-core run of 79ff959): its sweep of the compression bench's 69 ns at a 5 ps ceiling costs about as much as a compression run, and the drive holds 20 ns instead of 10.
The compression and whole decks did not change, yet ran 12% and 26% longer on 8 cores than in the 8-core run of 79ff959, so part of the rise is the machine's, which these two runs cannot separate from the model's.
One cut was tried and withdrawn: KLU for the quiescent bench lost the planted rref fault's operating point at slow and fast in the 8-core clean-clone run of commit 82de7d2, which ended in SIGNOFF FAIL (the crossings note).
A 16 ps ceiling for the detector bench was tried on a copy of its tt run and took 506 s of wall time against about 380 s for the 8 ps run in the 8-core sign-off, so it was dropped.
