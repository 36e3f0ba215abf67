Crossings
=========

The locked corners pair each MOS corner with the passive and HBT corner of the same direction and one supply: tt at 1.5 V, ss with wcs at 1.4 V, and ff with bcs at 1.6 V.
The crossings that the specification's ranges also allow are defined in signoff/crossings/crossings.toml, which includes signoff/scoutpa.toml and adds six corners.
It lies outside signoff/*.toml, so CI does not run it, and `make crossings` runs each block's shortest testbench there: sparam (cascode), quiescent (linearizer and bias), replica, refloop (reference loop) and detector.

=============== ======== ================= ====== ==================================
Corner          MOS      Passives and HBT  VCC    Corner temperature
=============== ======== ================= ====== ==================================
ss_bcs_low      ss       bcs               1.4 V  125 C
ss_bcs_high     ss       bcs               1.6 V  -40 C
ff_wcs_low      ff       wcs               1.4 V  -40 C
ff_wcs_high     ff       wcs               1.6 V  125 C
ff_bcs_low      ff       bcs               1.4 V  125 C
ss_wcs_high     ss       wcs               1.6 V  -40 C
=============== ======== ================= ====== ==================================

Rows with their own temperatures (sparam and refloop at -40, 27 and 125 C, quiescent from -40 to 125 C, detector at -40, 27 and 125 C) run those at every corner, and the corner temperature applies to the rest.
Slow and cold at 1.4 V is the locked slow corner at -40 C, which every row already runs.

Runs and findings
-----------------

Every figure below comes from `signoff sim` on the extracted core, with the blocks around it as schematics, unless it says otherwise.

At ss_bcs_low the quiescent testbench converged at every temperature, but the replica bank, which sits under the divider's diode, had a VCE of 0.448 V in test mode, 2 mV under the 0.45 V floor of DR5 (Q1 had 0.470 V and Q4 0.459 V).
The divider's degeneration was lowered from 61 mV to 41 mV (XRD and XRO from 16.5 um to 11 um), which gives the bank about 20 mV more.
That case stays in CI as signoff/crossing_ss_bcs.toml, which holds only that corner and the project row headroom (least VCE of Q1, Q4 and the bank at least 0.45 V) on the quiescent testbench.
Its sign-off run passed after the change.

At ss_bcs_low and 125 C the compression testbench first stopped with a time step too small, 47 to 66 ns into the sweep, in the plain-diode-mirror copy of the cascode that the testbench simulates beside scoutpa (its Qcb, then its diode XQS).
The extracted core itself ran through, but p1db at that crossing was not measured because the reference copy failed.
The same run with the copy's XQS self-heating switched on again, with rshunt = 1e10 or with gmin = 1e-10, stopped in the same way, and a relative tolerance of 5e-5 ran through.
The cause was the common-base diode starving under strong drive (the output stage note has the fix, its own feed XRDIODE), and the compression bench now runs at a relative tolerance of 5e-5.
With both, the same crossing gave P1dB 13.6 dBm, a base lift of +2.2 mV and P1dB 1.1 dB above the plain mirror (signoff sim, compression, extracted core).

`make crossings` was then run once on the final netlists (signoff sim, extracted core, nominal models, no mismatch).

=============== ============== ============= =================== ============ ============
Corner          Least gain     Least K       Quiescent drift     VPD drift    Least PM
=============== ============== ============= =================== ============ ============
ss_bcs_low      13.50 dB       2.51          1.97%               4.78 mV      72.5 deg
ss_bcs_high     13.60 dB       2.49          see below           4.84 mV      71.4 deg
ff_wcs_low      11.64 dB       3.10          see below           2.30 mV      69.8 deg
ff_wcs_high     11.75 dB       3.06          2.11%               2.86 mV      68.7 deg
ff_bcs_low      13.51 dB       2.50          1.97%               4.82 mV      71.3 deg
ss_wcs_high     11.74 dB       3.06          2.10%               2.88 mV      70.0 deg
=============== ============== ============= =================== ============ ============

The replica error with nominal models stayed between 0.05% and 0.79%, the largest VPD settling movement was 0.47 mV (ff_wcs_high), and the least VCE of Q1, Q4 and the bank was 0.459 V (Q4 at ss_bcs_low).
The gain is lowest where the passives are wcs and the temperature is 125 C (11.64 dB at ff_wcs_low), 0.6 dB above the 11 dB row.

At ss_bcs_high and ff_wcs_low the quiescent testbench lost its operating point at 125 C (time step too small on a bank unit of the extracted core) with rshunt = 1e12.
With a 10 Gohm shunt, as the replica bench uses, both ran through, with a drift of 1.75% (ss_bcs_high) and 2.28% (ff_wcs_low), but the same setting lost the operating point at the locked slow corner, which the 1 Tohm shunt passes.
The quiescent bench therefore keeps the 1 Tohm shunt that the sign-off run passed with, and these two crossings stayed open.
The singular matrix that preceded the failure sat on an internal node of the rppd resistor between the return and Y in the extracted core, and the operating point ran through with KLU off (260 s against 112 s), with a 100 Gohm shunt, or with the tolerances at reltol 1e-5 and abstol 1e-12 in place of 1e-6 and 1e-13.
The quiescent bench first took the looser tolerances with the 1 Tohm shunt and KLU.
It converged at ss_bcs_high and ff_wcs_low (build/run/lead-crossq2, drift 1.75% and 2.29%, least VCE 0.462 V) and at the three locked corners (build/run/lead-q3, drift 1.94%, 2.29% and 1.75%, least VCE 0.4625 V at slow, Iq 8.96 mA at typical), with the same drift to 0.001% as before at ss_bcs_high.

In the sign-off run of commit 0dadb0f the planted Rref fault (tests/faults/rref_rhigh.patch) lost that operating point at fast, so its row read as not measured there instead of missed, and the fault was not caught.
A 100 Gohm shunt with KLU held the fault at all three corners but lost the clean bench at slow.
On the sparse solver, with the same tolerances and the 1 Tohm shunt, the clean bench converged at tt, slow and fast, at ss_bcs_high, ff_wcs_low and ss_bcs_low, with the same figures as with KLU (drift 2.29% at slow and ff_wcs_low, least VCE 0.4625 V at slow and 0.459 V at ss_bcs_low), and the faulty copy missed iq_drift at fast with 26.2%.
These were signoff sim runs on copies of the project outside build/, and each run took about 2.5 times as long as with KLU.
The quiescent bench now uses the sparse solver.

KLU for the quiescent bench, withdrawn
--------------------------------------

To cut CI time, commit 82de7d2 put the quiescent bench on KLU with a pivot tolerance of 1e-2.
Direct ngspice runs of copies of the run folders of the 8-core clean-clone sign-off of commit cae1a5b printed the same figures as the sparse solver, in about half the time, at tt, slow, fast and ss_bcs_low, clean and with the planted rref fault (with the fault at slow and fast those figures were stale, see below).
Those trials compared only the printed figures and did not read ngspice's error output.
In the 8-core clean-clone sign-off of commit 82de7d2 the operating point of the planted rref fault failed at slow and fast (Transient op failed, timestep too small), so iq_drift gave no value there, the fault was not caught and scoutpa ended in SIGNOFF FAIL.
The stderr of the trials shows the same failure at slow and fast with the fault, so the figures they printed there were stale.
Cause: KLU, even with the wider pivot tolerance, loses the operating point of the faulty circuit at slow and fast, as it did at fast at the default tolerance, while the clean circuit converges; why it does was not found.
Fix: the bench is back on the sparse solver; a solver trial has to read ngspice's error output as well as its figures.


`make crossings` ran again on the core with the return mirror on 0.45 um gates (commit 3436225, build/run/crossings), and every testbench converged at all six crossings.
The least S21 is 11.64 dB (ff_wcs_low, 125 C), K at least 2.49, the quiescent drift at most 2.37%, the headroom at least 0.455 V (ss_bcs_low), VPD's drift at most 4.87 mV, detector_settled at most 0.26 mV, the reference loop's phase margin at least 68.7 deg, and the nominal replica error at most 0.79%.
