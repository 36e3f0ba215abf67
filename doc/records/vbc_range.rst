VBC range
=========

VBC sets the bias reference of scoutpa and with it the quiescent current of the output stage. This record holds the short benches at the tt, slow and fast corners with VBC at 0.10, 0.15, 0.20, 0.25, 0.30, 0.35 V (0.25 V is nominal). The sparam and quiescent benches simulate scoutpa with the extracted layout of pa_core, and the reference loop is pa_bias_ref with pa_opamp as schematics. The sparam and reference-loop runs are made at -40, 27 and 125 C at each corner, as their rows ask, and the quiescent bench sweeps -40 to 125 C itself.

On this grid of 0.05 V steps, every row holds at every corner only at VBC = 0.25 V. The neighbouring points miss a row or have a failed run, as listed below.

======= ===========================================================================================================================
VBC (V) Rows missed
======= ===========================================================================================================================
0.10    gain at tt; iq_typ (failed run) at tt; iq_drift (failed run) at tt; headroom (failed run) at tt; gain at slow; gain at fast
0.15    gain at tt; iq_typ (failed run) at tt; iq_drift (failed run) at tt; headroom (failed run) at tt; gain at slow; gain at fast
0.20    gain at slow
0.30    iq_typ (failed run) at tt; iq_drift (failed run) at tt; headroom (failed run) at tt
0.35    iq_typ at tt; headroom at slow
======= ===========================================================================================================================

Results
-------

Each point shows the worst value over temperature: the least gain, K factor, VCE and phase margin, and the largest drift. iq_ma is the quiescent current at 27 C of the corner's process and supply. A value marked x misses its limit, and a point that has no value is marked failed and counts as a miss. iq_typ is judged at tt only.

====== ======= ======= ===== ======= ========= ========= ====== =======================================================================
Corner VBC (V) s21_db  k_min iq_ma   drift_pct vce_min_v pm_deg Rows missed
====== ======= ======= ===== ======= ========= ========= ====== =======================================================================
tt     0.10    5.89 x  4.59  failed  failed    failed    78.6   gain, iq_typ (failed run), iq_drift (failed run), headroom (failed run)
tt     0.15    8.92 x  3.58  failed  failed    failed    76.0   gain, iq_typ (failed run), iq_drift (failed run), headroom (failed run)
tt     0.20    11.04   3.07  7.36    2.02      0.563     73.8   none
tt     0.25    12.65   2.75  8.96    1.94      0.557     72.1   none
tt     0.30    13.94   2.54  failed  failed    failed    70.6   iq_typ (failed run), iq_drift (failed run), headroom (failed run)
tt     0.35    15.01   2.39  12.12 x 1.97      0.548     69.2   iq_typ
slow   0.10    4.77 x  5.34  3.69    3.04      0.486     79.0   gain
slow   0.15    7.86 x  4.11  5.18    2.44      0.476     76.4   gain
slow   0.20    10.00 x 3.48  6.66    2.30      0.469     74.4   gain
slow   0.25    11.63   3.10  8.13    2.29      0.463     72.6   none
slow   0.30    12.93   2.84  9.59    2.35      0.457     71.2   none
slow   0.35    14.01   2.66  11.05   2.47      0.443 x   69.9   headroom
fast   0.10    6.93 x  3.98  4.68    2.90      0.671     78.5   gain
fast   0.15    9.92 x  3.16  6.47    2.09      0.662     75.8   gain
fast   0.20    12.01   2.74  8.25    1.86      0.655     73.6   none
fast   0.25    13.61   2.48  10.01   1.75      0.650     71.8   none
fast   0.30    14.88   2.31  11.76   1.71      0.645     70.3   none
fast   0.35    15.94   2.19  13.50   1.71      0.641     68.9   none
====== ======= ======= ===== ======= ========= ========= ====== =======================================================================

============= ========= ======================
Row           Figure    Limit
============= ========= ======================
gain          s21_db    at least 11 dB
kfactor       k_min     above 1
iq_typ        iq_ma     at most 10 mA, tt only
iq_drift      drift_pct at most 8 %
headroom      vce_min_v at least 0.45 V
ref_stability pm_deg    at least 45 deg
============= ========= ======================

Gain against temperature
------------------------

s21_db at 2.45 GHz, in dB, of each run.

====== ======= ===== ===== =====
Corner VBC (V) -40 C 27 C  125 C
====== ======= ===== ===== =====
tt     0.10    10.29 8.28  5.89
tt     0.15    13.21 11.26 8.92
tt     0.20    15.21 13.33 11.04
tt     0.25    16.71 14.89 12.65
tt     0.30    17.89 16.12 13.94
tt     0.35    18.84 17.14 15.01
slow   0.10    9.22  7.20  4.77
slow   0.15    12.16 10.21 7.86
slow   0.20    14.17 12.30 10.00
slow   0.25    15.67 13.87 11.63
slow   0.30    16.85 15.11 12.93
slow   0.35    17.81 16.13 14.01
fast   0.10    11.30 9.30  6.93
fast   0.15    14.20 12.25 9.92
fast   0.20    16.18 14.29 12.01
fast   0.25    17.66 15.84 13.61
fast   0.30    18.83 17.06 14.88
fast   0.35    19.78 18.07 15.94
====== ======= ===== ===== =====

Runs
----

The record was made by ``make record-vbc`` at commit 96b4240 with uncommitted changes. The sparam and quiescent benches of the project configuration take VBC from the deck parameter vbc, which ``--at vbc=`` sets. Every run deck was checked to set vbc to its run's value. The reference-loop bench steps VBC in its own control loop (0.10, 0.25 and 0.30 V) and ignores that parameter, so the records run a copy of it (records/refloop_vbc.sp) that steps all six values. At the 27 points that both step, the copy's phase margin differs from the project's bench by at most 0.000 deg.

=================================== =================================================================================================================================================== =========== =========
Run folder                          Command                                                                                                                                             Exit status Wall time
=================================== =================================================================================================================================================== =========== =========
build/run/records-vbc               ``signoff sim signoff/scoutpa.toml sparam quiescent --corner tt,slow,fast --at vbc=0.10,0.15,0.20,0.25,0.30,0.35 -j 2 --out build/run/records-vbc`` 1           19.5 min
build/run/records-vbc-refloop       ``signoff sim records/records.toml refloop_vbc --corner tt,slow,fast --at temp=-40,27,125 -j 2 --out build/run/records-vbc-refloop``                0           0.1 min
build/run/records-vbc-refloop-bench ``signoff sim signoff/scoutpa.toml refloop --corner tt,slow,fast -j 2 --out build/run/records-vbc-refloop-bench``                                   0           0.1 min
=================================== =================================================================================================================================================== =========== =========

signoff sim exits with status 1 when a row is missed, which the low VBC values are expected to cause. A point counts as run only when its log holds every figure and no ngspice error.

Not run
-------

Compression (p1db, ampm and the linearizer's rows) over VBC was not run, because its transient at every corner, temperature and VBC is too long for this record.

Failures
--------

- quiescent tt_vbc_0.1: Error: Transient op failed, timestep too small at 80 C (the log still prints iq_ma = 4.13 mA at 27 C)
- quiescent tt_vbc_0.15: Error: Transient op failed, timestep too small at 27 C
- quiescent tt_vbc_0.3: Error: Transient op failed, timestep too small at 20 C (the log still prints iq_ma = 10.55 mA at 27 C)

The lines of the signoff sim output that report them:

::

    quiescent tt vbc=0.1: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/run/records-vbc/spec/quiescent/tt_vbc_0.1/run.log
    quiescent tt vbc=0.15: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 5 more; see build/run/records-vbc/spec/quiescent/tt_vbc_0.15/run.log
    quiescent tt vbc=0.3: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/run/records-vbc/spec/quiescent/tt_vbc_0.3/run.log
    row iq_drift, not measured: 3 of 18 runs gave no value: at tt vbc=0.1, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/run/records-vbc/spec/quiescent/tt_vbc_0.1/run.log
    row iq_typ, not measured: 3 of 18 runs gave no value: at tt vbc=0.1, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/run/records-vbc/spec/quiescent/tt_vbc_0.1/run.log
    row headroom, not measured: 3 of 18 runs gave no value: at tt vbc=0.1, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/run/records-vbc/spec/quiescent/tt_vbc_0.1/run.log
