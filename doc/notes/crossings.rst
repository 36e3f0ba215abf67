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

At ss_bcs_low and 125 C the compression testbench stopped with a time step too small, 47 to 66 ns into the sweep, in the plain-diode-mirror copy of the cascode that the testbench simulates beside scoutpa (its Qcb, then its diode XQS).
The extracted core itself ran through, so p1db at that crossing was not measured because the reference copy failed.
The same run with the copy's XQS self-heating switched on again, with rshunt = 1e10 or with gmin = 1e-10, stopped in the same way.
A tighter relative tolerance of 5e-5 ran through.
