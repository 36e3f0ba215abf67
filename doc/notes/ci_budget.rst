CI budget
=========

`make test` runs the pytest tests and then `signoff run` on every configuration in signoff/.
crossing_ss_bcs and pa_core run side by side with half the cores of the process's CPU affinity each, then scoutpa runs with all of them, so no core is shared by two configurations.
.ci/run runs `make` (the whole testbench at nominal) before `make test` and prints the wall and CPU time of each, and `make test` prints the wall time of each sign-off run.
The project's limits are 45 minutes of `.ci/run` on a clean clone under `taskset -c 0,1`, and a `make test` that takes at most half the CPU time of that of commit d079103, measured side by side on one machine, faults included.

Final runs
----------

Both runs are `.ci/run` on clean clones with an empty HOME and a copy of the shared documents beside each, started together on one machine: commit d1ff7b3 under `taskset -c 0,1` and commit d079103 under `taskset -c 2,3`.
During their first 13 minutes a `signoff run --only faults` ran beside them on three unpinned cores, and the settling record (cores 4 and 5, the first 25 minutes) and the two-tone record (cores 6 and 7, the first 72 minutes) ran as well; both runs saw the same load.
The run of d079103 has no `make` step, since its .ci/run runs `make test` alone.

========================= ================== ==================
Figure                    d1ff7b3, cores 0,1 d079103, cores 2,3
========================= ================== ==================
`make` wall time          188 s              not run
`make test` wall time     5226 s             5434 s
`make test` CPU-minutes   161.0              167.3
.ci/run wall time         90.2 min           90.6 min
crossing_ss_bcs wall time 232 s              335 s
pa_core wall time         321 s              301 s
scoutpa wall time         4875 s             5059 s
========================= ================== ==================

Run-minutes of the scoutpa testbenches, summed over each testbench's runs from its deck to its last file:

=========== ==== ======= =======
Testbench   Runs d1ff7b3 d079103
=========== ==== ======= =======
compression 9    50.3    49.7
replica     270  24.3    23.3
detector    3    23.6    23.7
model       3    21.1    20.4
whole       9    14.2    19.9
quiescent   3    7.1     7.8
sparam      9    1.2     0.8
refloop     9    0.1     0.1
Rref fault  3    11.0    13.0
=========== ==== ======= =======

Both ended in SIGNOFF PASS for crossing_ss_bcs, pa_core and scoutpa, with both planted circuit faults and the layout fault caught and the stretch rows ampm and evm printed as missed.
`make test` of d1ff7b3 took 0.96 of the CPU time of d079103's, against the limit of 0.5, and .ci/run took 90.2 minutes against 45, so both limits are missed and listed in signoff/pending (ci_budget).
The only cut that shows is the whole testbench's, 5.7 run-minutes, and `make` adds 3.1 minutes that .ci/run did not spend before.
A clean-clone .ci/run of commit 3818e54, which changes only documents, plots and a comment after d1ff7b3, ran on all 8 cores with `make crossings` on two of them beside it and passed with SIGNOFF PASS for all three configurations: `make` took 219 s and `make test` 2062 s and 172.2 CPU-minutes.

The clean-clone .ci/run of commit a96bf31 (R3 at 310 ohm and the copy of Q4 in the quiescent testbench) under `taskset -c 0,1`, with an empty HOME and nothing beside the clone, passed with SIGNOFF PASS for all three configurations, but took 152.7 minutes: `make` 309 s and `make test` 8856 s and 277.4 CPU-minutes.
The two-tone record ran on cores 2 and 3 for its first 121 minutes, and every testbench ran 1.4 to 1.9 times its run-minutes of d1ff7b3 (compression 90.8, detector 44.3, replica 41.0, model 36.3, whole 24.2, quiescent 10.0, Rref fault 16.0), including the detector testbench, whose cost the change does not move.
Single testbenches of f678dce and a96bf31, started together after that run on one core each unless the table says otherwise, give the change's own cost at tt, 27 C:

============================================ ======= ======= =====
Testbench                                    f678dce a96bf31 Ratio
============================================ ======= ======= =====
compression                                  593 s   601 s   1.01
detector (three temperatures)                926 s   907 s   0.98
whole                                        204 s   218 s   1.07
replica, 4 samples, two cores each           59 s    67 s    1.14
quiescent, ngspice alone, four decks at once 251 s   306 s   1.22
============================================ ======= ======= =====

The quiescent decks split the cost: the copy of Q4 on the old core took 252 s and 8333 iterations against 251 s and 8263, and the new core without the copy 286 s and 8748 iterations, so the operating points of the resized core take about 6% more Newton iterations in gmin stepping.
Weighted by the run-minutes of d1ff7b3, the change adds about 9 run-minutes, near 5% of `make test`.

The clean-clone .ci/run of commit a258ad4 (a second substrate tie at XSWN and the LU.b measure) under `taskset -c 0,1`, with an empty HOME, nothing beside the clone and no other run on the machine, passed with SIGNOFF PASS for all three configurations and took 156.0 minutes: `make` 315 s and `make test` 9047 s and 286.5 CPU-minutes, with scoutpa's sign-off run at 8591 s.

The LU.b measure of layout/latchup.py runs each time `make layout` draws the core, and its pytest test draws and measures a copy with a planted bug.
Side by side on one core each (cores 4 and 5), `make -B layout` followed by the pytest tests took 47.1 s and 42.4 s in two runs of f886a8c against 51.2 s and 46.6 s with the measure (ratios 1.09 and 1.10), about 5 s more, which is under 0.1% of the 8856 s of `make test` of a96bf31.

Where the time goes
-------------------

Almost all of a run's time is device evaluation: 223 npn13G2 in the extracted core, of which the 100 of the replica bank are off in every RF testbench, and 109 more in the compression testbench's plain-mirror copy.
In the compression run at tt, 27 C the scoutpa part alone takes about 213 s of analysis and the whole deck about 270 s, so the plain copy costs a fifth of the testbench.
The RF testbenches cost in proportion to the RF time they simulate at their step ceilings: 63 ns at 5 ps in the compression testbench and 69 plus 20 ns in the model's sweep and drive, 720 ns at 8 ps in the detector testbench (six 40 ns levels at three temperatures), and a 25 ns burst in the whole testbench.
The operating points of the replica, quiescent and whole testbenches fail plain Newton and complete through gmin stepping, for a reason that lies in the kit's npn13G2 model as ngspice evaluates it (kit note "Operating points and npn13G2 self-heating"): a replica sample spends about 4 s of its 5 to 6 s there, and about 1.2 s loading the kit's models and the netlist.

Three causes lie in the circuit, and this round took each in turn:

- The return mirror's gate D4 settled with 11 to 13 ns. Its gates are now 0.45 um long, so it settles with 1.9 to 2.5 ns (linearizer note, section Return speed), and the whole testbench's burst is 25 ns instead of 40 ns. The compression levels keep their length, because Y, the base of Q4, settles behind Q3's 58.5 kohm base lead and still moves the gain at -15 and -11 dBm by 0.10 to 0.16 dB over the last 2 ns of those levels; the levels now read the expansion within 0.05 dB of the settling record, which they did not before.
- The operating points: no node of the circuit lacks a DC path, and no start value or solver option found saves time at every corner (trials below), so the kit note records the cause and the testbenches keep gmin stepping.
- VPD settles with about 9 ns (4 kohm into the 2 pF pin load). Its slope is proportional to the load resistor at these levels, so a faster pole costs slope (trial below), and the detector testbench keeps its levels.

Cuts and trials of this round
-----------------------------

The return mirror moved to 0.45 um gates (linearizer note, section Return speed), which moves the compression figures: at tt, 27 C the expansion reads 3.518 dB against 3.315 dB, technique_p1db 0.79 dB against 0.67 dB and base_lift_mv 3.94 against 3.66 mV (signoff sim runs of the compression testbench before and after, build/run/cost/comp-tt27 and a3-comp); the new levels lie within 0.05 dB of the settling record.

The whole testbench's burst went from 40 to 25 ns and its run from 150 to 120 ns, since the RF recovery now takes 7 to 8 ns instead of 28 ns.
At tt, 27 C the gain reads 18.034 dB against 18.040 dB with 40 ns (the `make` step of the clean-clone .ci/run of d1ff7b3 against build/run/cost/a3-whole), and a 15 ns burst read 18.017 and 17.020 dB against 18.040 and 17.038 dB at tt and slow, 27 C, so it was not taken.

Dropped trials, each on a copy of a deck that signoff had written, run directly with ngspice on a loaded machine:

- The plain-mirror copy with Q1 as ten units of Nx=10 instead of 100 of Nx=1 read p1db_plain_dbm 13.506 dBm against 12.965 dBm at tt, 27 C, which halves technique_p1db, and took 234 s of analysis against 213 s for the deck without any plain copy, so it saves nothing.
- A detector load of 1.3 kohm instead of 4 kohm (a 2.8 ns pole) gave 2.29 to 2.78 mV/dB of slope against 5.83 mV/dB, with the bias raised by a compensating diode of one unit, RA of 8 kohm or R1 of 4 kohm (pa_shell alone with a tone current at OUT, as the model bench drives it, tt).
- For a replica sample at tt, 27 C, gminfactor 3 cut the iterations from 987 to 713 and at slow, -40 C from 423 to 282, but the analysis time fell at one and rose at the other (4.81 to 3.48 s, 1.58 to 1.78 s), and the quiescent testbench at tt took 101.3 s against 100.4 s, so it was not kept.
- KLU made the same replica sample take 1852 iterations and 5.44 s (4.77 s with a pivot tolerance of 1e-2) against 987 and 4.81 s, and source stepping in place of gmin stepping failed.
- Start values on the thermal nodes let the sample converge by plain Newton but made it no faster (kit note).

Earlier trials
--------------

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

One cut was tried and withdrawn after those: KLU for the quiescent testbench lost the planted Rref fault's operating point at slow and fast in the 8-core clean-clone run of commit 82de7d2 (the crossings note).
