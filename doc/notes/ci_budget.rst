CI budget
=========

Every configuration in signoff/ is run whole by `make test`, one after another: crossing_ss_bcs, pa_core and scoutpa.
The limit is 30 minutes of wall time on 8 cores and 180 CPU-minutes for all of them together, faults included, so that a 2-core machine still lands inside CI's two hours.
.ci/run prints the wall and CPU time of `make test`, and `make test` prints the wall time of each sign-off run.

The figures below come from one run of .ci/run in a clean clone of the landed netlists on this 8-core machine.
`make test` took 2075 s of wall time (34.6 minutes) and 192.8 CPU-minutes (11515 s user and 53 s system), so it misses both limits, by 4.6 minutes and by 12.8 CPU-minutes.
A later clean-clone run of commit ae84001, which added only the model's library and tests to what CI runs, took 2036 s (33.9 minutes) and 188.7 CPU-minutes (11271 s user and 55 s system), so it misses both limits too.

================================ ========= ============ ====================================================
Configuration and bench          Runs      CPU-minutes  Longest run (minutes, with eight runs sharing cores)
================================ ========= ============ ====================================================
scoutpa, compression             9         94.1         13.4
scoutpa, whole                   9         37.8         5.0
scoutpa, replica                 270       23.2         0.6
scoutpa, detector                3         20.6         7.4
scoutpa, quiescent               3         4.9          1.8
scoutpa, sparam                  9         1.0          0.2
scoutpa, refloop                 9         0.1          below 0.1
scoutpa, fault_circuit           9         below 0.1    below 0.1
pa_core, DRC, extraction, LVS    1 each    about 4 wall 1.6
pa_core, sparam                  9         1.0          0.2
pa_core, fault_layout            1         about 2 wall 1.7
crossing_ss_bcs, quiescent       1         2.0          2.0
================================ ========= ============ ====================================================

The CPU-minutes of a bench are the summed run times of its runs, read from the run folders under build/signoff; with eight runs at once each run is slower than alone, so they add up to about the CPU time that .ci/run printed.
The sign-off runs took 1609 s (scoutpa), 210 s (pa_core) and 217 s (crossing_ss_bcs).
A second run of .ci/run on a clean clone of a later commit, which changed only comments and documents, took 2074 s and 197.2 CPU-minutes (1657 s, 188 s and 189 s for the three configurations), with the same verdicts.

The compression bench is the cause of the overrun.
Each run simulates the extracted core and a plain-diode-mirror copy of the cascode beside it, which takes about a third of its time, and the copy needs a relative tolerance of 5e-5, which made the nine runs 35% longer than at 1e-4 (70 CPU-minutes in an earlier run).
The copy is needed by the technique rows, which compare the two in one run.
The row order of the locked limits makes signoff start the compression runs first and the detector and whole runs after them, so the long runs do not overlap as well as they could.
A cause fix for the copy's time step at 1e-4, or a cheaper reference for the technique rows, is what remains to bring CI back under both limits; it is listed in signoff/pending.

Costs that were cut on the way:

- The extracted core first held 1099 MOS, one per finger, and 20 shorted dummy npn13G2. Redrawing the divider and the base switch with longer fingers and the dummies as taps brought it to 495 MOS, which made a 4 ns piece of the compression run three times faster (26.4 s to 8.7 s).
- The detector bench runs on the core's schematic (its row is a schematic row), with six levels of 40 ns at three temperatures.
- The whole bench's power-up run is 4 us and its RF run 150 ns.
- The replica bench makes one operating point a sample.


Trials on the compression deck
------------------------------

Copies of the compression deck that signoff wrote for tt and 27 C were run directly with ngspice, three at once and beside the signoff run of the deck itself, to find where its time goes.
A larger step limit saves little, because the truncation error sets the step: 545 s with a 12 ps limit and 528 s with 16 ps, while the signoff sim run of the deck as it stands (8 ps) took 600 s, the core's extraction included.
Relative tolerance 1e-4 with a 16 ps limit took 452 s and moved P1dB by 0.14 dB (14.13 dBm against 13.99 dBm) and the small-signal gain by 0.09 dB.
The same tolerance at 125 C, where the plain-mirror copy once stalled, was started and stopped before it finished, so it is not known whether the stall is gone.
The level settling read from the waveforms shows that the levels near compression change by less than 0.02 dB over their last nanosecond, but the -12 dBm level, after the largest step, still moves by 0.07 dB per nanosecond, so a shorter dwell needs gentler steps at the bottom of the sweep.
The whole bench's RF run then held a 16 ps step limit over all of its 150 ns, of which about 105 ns carry no tone, and lifting the limit after the burst had not been tried (see below).

Cuts made after those trials
----------------------------

Each trial ran a copy of a deck that signoff had written, directly with ngspice, beside other simulations on the same machine.

=========================================== ========== ========== ==============================================
Trial (deck, corner)                        Before (s) After (s)  Figures against the deck as it was
=========================================== ========== ========== ==============================================
whole, tt, 27 C, RF step limit 50 ps        269        211        gain 18.0728 dB against 18.0724 dB, recovery the same
whole, tt, 27 C, 100 ps and 2 ns power-up   269        164        gain 18.0728 dB, start-up 0.1177 us against 0.1178 us
compression, tt, 125 C, reltol 1e-4, 16 ps  445        360        P1dB +0.12 dB, loop_gain_max 0.115 against 0.150
compression, tt, 125 C, 1e-4, 5.5 ns levels 445        stopped    time step too small on the copy's XQS at 36.5 ns
compression, tt, 125 C, as above, itl4 40   445        stopped    the same, at the same time
compression, tt, 125 C, 5e-5, 5.5 ns levels 445        354        P1dB +0.01 dB, base_lift_mv 0.82 against 2.00
compression, slow, 125 C, 5e-5, 5 and 7 ns  375        310        P1dB 0.00 dB, base_lift_mv 1.07 against 1.18
=========================================== ========== ========== ==============================================

The whole bench now runs its power-up with a 5 ns step limit (2 ns and 5 ns gave start-up times of 0.1177 us within 0.02 ns, build/run/lead-wtrial-w3) and its RF run with 100 ps, because the tone itself keeps the step near 7 ps during the burst (6003 points over the 40 ns burst in both runs) and only the 105 ns tail after it gets longer steps.
The compression bench keeps reltol 5e-5, since 1e-4 stalled the plain-mirror copy again with other level times.
It first kept the same levels, holding -12 to -4 dBm for 7 ns, where the bias settles slowest and the base lift is read, and the rest for 5 ns (68 ns in place of 84 ns), with a 16 ps step limit.
All nine corner and temperature points ran through so (build/run/lead-comp9, 75.9 CPU-minutes with three runs at a time beside other work), with P1dB 11.83 dBm at worst (slow, 125 C) and base_lift_mv 1.07 mV at worst.
The -3 dBm level was then left out, since every corner's input P1dB lies above -2 dBm, for 63 ns in all.
Shorter low levels had cut the base lift at tt, 125 C from 2.00 mV to 0.82 mV, which the slow corner's 1.18 mV margin could not take.

The replica bench's second operating point, in normal mode, costs about 4 s of the 15 s of a sample on one core.
KLU would make a sample 2.5 times faster, but 19 of 270 samples then lost one of their two operating points (build/run/lead-repklu), so the bench stays on the sparse solver, with which all 270 converged in both modes (the replica runs of `make tester`, build/tester).

Two more trials were dropped.
The detector bench at slow with a 16 ps step limit in place of 8 ps took 446 s against 383 s, although 70% of its steps sit at the 8 ps limit, so it keeps 8 ps.
The replica bench with one DC sweep of TEST from VCC to 0 in four steps, in place of two operating points, was faster on some samples and four times slower on others (41.6 s against 11.5 s at slow, 125 C, sample 20), because a step of the sweep that does not converge falls back to gmin stepping, so it keeps the two operating points.

Run of commit 0dadb0f
---------------------

One .ci/run on a clean clone of commit 0dadb0f, with an empty HOME, ran the three configurations side by side.
`make test` took 2172 s of wall time (36.2 minutes) and 233.4 CPU-minutes (13950 s user and 52 s system), over both limits by more than before.
The scoutpa run took 2129 s, pa_core 235 s and crossing_ss_bcs 244 s.

======================= ====== ====================================
Bench of scoutpa        Runs   Run-minutes (eight or more at once)
======================= ====== ====================================
compression             9      81.0
replica                 270    47.2
whole                   9      38.7
detector                3      27.1
model                   3      17.0 (16.9 of CPU by its own logs)
quiescent               3      6.1
sparam                  9      1.7
refloop                 9      0.1
faults                  12     272 s of wall time
======================= ====== ====================================

The run-minutes are the sums of each run's time from its deck to its last file, read from build/signoff/scoutpa, so they hold the time that a run waited for a core as well.
Every bench took longer a run than in the trials, which ran two to four at a time: the whole bench's runs took 258 s on average against 164 s alone at tt, and the replica's 10.5 s against 6 to 11 s alone.
The cuts to the compression and whole runs were outweighed by the model bench, its planted fault, the replica's second operating point and the slower runs under full load.
The budget stays open in signoff/pending.

Run of commit ec2e8d8
---------------------

A second .ci/run, on a clean clone of commit ec2e8d8 with an empty HOME, passed: SIGNOFF PASS for scoutpa (both planted faults caught), pa_core and crossing_ss_bcs.
`make test` took 2679 s of wall time (44.7 minutes) and 282.6 CPU-minutes (16901 s user and 58 s system).
The scoutpa run took 2631 s, pa_core 365 s and crossing_ss_bcs 637 s, and the faults of scoutpa 410 s.
Two signoff sim runs of the quiescent bench, two jobs at a time on a faulty copy of the project, ran beside it for its first 13 minutes, so part of the rise over the run of 0dadb0f is theirs, and the rest is the quiescent bench's sparse solver, which now runs in scoutpa, in its fault and in crossing_ss_bcs.
Both limits are missed by far, and the budget stays open.
