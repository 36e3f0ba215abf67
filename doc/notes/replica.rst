Replica
=======

Design
------

pa_replica copies the output-stage current for the production tester.
In test mode a bank of 100 npn13G2 units (Nx = 1), one for each unit of Q1, runs from BIAS with its emitters at GND.
BIAS is node X of the linearizer behind the ballast XRBT, which equals Q1's ballast XRB1.
With equal unit counts the two ballasts carry equal base currents, so the bank's bases sit at Q1's base voltage and each bank unit carries Q1's unit current.
The bank's collectors (about 7 mA) feed a PMOS mirror that divides by 100 and sources the result out of ITEST, which the tester holds at 0.8 V.

In normal mode (TEST low) the bank and the divider are off.
The base switch is open, XOFFB holds the bank's bases at GND, and XOFFG pulls the mirror gate to VCC, so ITEST carries only leakage.
The block then draws under 0.1 uA from VCC and loads BIAS with under 0.1 uA.
TEST is buffered by two sg13_hv inverters: TESTB drives XSWP and XOFFB, and TESTON drives XSWN and XOFFG.

The base switch is a transmission gate in series between BIAS and the bank's bases (BANKB).
It carries only the base current, 2 to 30 uA, where an emitter switch would have had to pass 7 mA with a drop below 0.26 mV.
BIAS sits at 0.67 to 0.85 V, so the NMOS half is nearly off at slow corners and the PMOS half has little overdrive.
The PMOS (XSWP, 12000u/0.45u) has its well on BIAS so that it works without body effect.
The largest drop comes at slow and 125 C, where beta is lowest and the base current highest.

The divider is a diode XMD (30000u/1u) against an output XMO (300u/1u), both in moderate inversion.
Each has 61 to 63 mV of rppd source degeneration: one unit of 5u/16.5u for XMO and 100 such units in parallel for XMD, so the ratio is set by unit counts.
The degeneration reduces the effect of the threshold mismatch of XMO and of the drain-voltage difference between XMD and XMO by about 2.5 times.
The bank's collectors sit at VCC minus the source-gate drop of XMD and the degeneration drop, which leaves 0.46 V at 1.4 V, slow, -40 C.

Note that the bank's collector-emitter voltage is up to 0.14 V above Q1's, the most at fast.
The npn13G2 unit has a thermal resistance of about 11 kK/W, so the extra dissipation and the Early effect raise the bank current by 2.4 to 3.1% per volt of difference.
This part and the drain-voltage difference of the divider make up the systematic error, which is negative at slow and positive at tt and fast.

The choke current that the testbench takes as the reference is Q1's collector current less the base current of Qcb.
In test mode the bank's base current also loads X, so Q1's current is about 1% lower than in normal mode.
The replica reports Q1's current in test mode.

Ports
-----

====== ========= ======================================================================
Pin    Direction Description
====== ========= ======================================================================
BIAS   in        bank base bias, X through XRBT
TEST   in        logic, high (VCC) selects test mode
ITEST  out       test mode: sources 1/100 of Q1's current into the 0.8 V tester pin
                 normal mode: off
VCC    supply    1.4 to 1.6 V
GND    supply    ground, bank emitters
====== ========= ======================================================================

Area
----

The divider and the switch are large, because the sg13_hv devices have little overdrive at 1.4 V.
XMD has 30000 um2 of gate, XSWP 5400 um2 and XMO 300 um2, and the 101 degeneration units take about 8300 um2 of rppd.

Testbench
---------

The replica testbench runs the whole scoutpa with no RF, 50 ohm on RFIN and RFOUT, VBC at 0.25 V through 1 kohm, VPD loaded with 1 Mohm and 2 pF, and ITEST held at 0.8 V by a voltage source.
A first operating point with TEST at VCC gives the test-mode figures, and a second one with TEST at 0 V gives the normal-mode figures.
The reference is the DC current in the choke coil.

============== ===================================================================================
Figure         Meaning
============== ===================================================================================
error_pct      absolute error of 100 I(ITEST) against the choke current, in percent
switch_drop_mv drop across the base switch in test mode
itest_ua       ITEST in test mode
iq_test_ma     VCC current in test mode
vce_bank_v     collector-emitter voltage of the bank in test mode
iq_ma          VCC current in normal mode, the quiescent current of the sample
itest_off_ua   ITEST in normal mode
============== ===================================================================================

Both operating points use KLU with a 10 Gohm shunt on every node.
Under mismatch the spread of iq_ma over the 30 samples at typical gives the datasheet's quiescent spread (mean and worst), and the sample number that signoff prints with the worst error_pct is the seed of that draw.

Results
-------

The corners are tt (1.5 V), slow (ss with wcs passives and HBT, 1.4 V) and fast (ff with bcs, 1.6 V), each at -40, 27 and 125 C.

On the drawn core, the replica row under signoff (30 fixed seeds at each of the nine corner and temperature points, 270 runs on the extracted core, run through .ci/run) gave a worst error of 4.09% at fast, 125 C, sample 19, and a mean of 0.93%.
Sample 19 is also the worst at tt, 27 C (3.53%).

The quiescent current under mismatch came from the normal-mode operating point of the same 270 runs, on the extracted core, in the replica runs of one `make tester` run (build/tester, the netlists of commit 8108e71 with the testbench of that time).
The testbench now takes that operating point at typical only, the corner at which the specification bounds the quiescent current, so later runs give the first three rows alone.

====== ====== ========= ================= ================= ========
Corner Temp   Mean (mA) Least (mA, seed)  Most (mA, seed)   SD (mA)
====== ====== ========= ================= ================= ========
tt     -40 C  8.94      8.22 (11)         9.64 (26)         0.32
tt     27 C   9.12      8.37 (11)         9.85 (26)         0.34
tt     125 C  9.25      8.47 (11)         10.03 (26)        0.36
slow   -40 C  8.08      7.43 (11)         8.71 (26)         0.29
slow   27 C   8.26      7.58 (11)         8.93 (26)         0.31
slow   125 C  8.41      7.70 (11)         9.12 (26)         0.34
fast   -40 C  10.01     9.22 (11)         10.79 (26)        0.35
fast   27 C   10.19     9.36 (11)         11.02 (26)        0.38
fast   125 C  10.33     9.47 (11)         11.20 (26)        0.40
====== ====== ========= ================= ================= ========

At typical, 1.5 V and 27 C the worst sample draws 9.85 mA, 0.15 mA under the 10 mA that the specification allows at typical with nominal models (9.04 mA there).
Seeds 11 and 26 give the least and the most current at every corner and temperature.

The tables below come from the schematic with cparasitic wire loads, before the core was drawn, in runs with a runner script of that time on an earlier netlist, before the linearizer's return was doubled and Q2 went from 11 to 12 units, so each seed's draw differs from the sign-off run's.
Every operating point there converged as an operating point (gmin stepping at most), never by the transient fallback.

Replica testbench, nominal models:

====== ====== ========= ============== ======== ========== ========== ============ ============
Corner Temp   error_pct switch_drop_mv itest_ua iq_test_ma vce_bank_v itest_off_ua bias_load_ua
====== ====== ========= ============== ======== ========== ========== ============ ============
tt     -40 C  0.05      0.020          71.2     15.56      0.612      0.000        0.000
tt     27 C   0.08      0.044          71.1     15.57      0.671      0.000        0.000
tt     125 C  0.24      0.077          70.3     15.43      0.782      0.003        0.034
slow   -40 C  0.34      0.048          64.1     14.00      0.464      0.000        0.000
slow   27 C   0.30      0.105          63.7     13.97      0.526      0.000        0.000
slow   125 C  0.12      0.194          62.5     13.76      0.642      0.002        0.025
fast   -40 C  0.46      0.008          79.8     17.43      0.759      0.000        0.000
fast   27 C   0.44      0.017          79.9     17.49      0.816      0.000        0.000
fast   125 C  0.54      0.030          79.3     17.39      0.922      0.007        0.066
====== ====== ========= ============== ======== ========== ========== ============ ============

Replica testbench with the kit's mismatch models (SEED set, one sample a run):

====== ====== =============== =============== ==========
Corner Temp   Seeds           Worst error_pct Worst seed
====== ====== =============== =============== ==========
tt     -40 C  7, 13, 18, 22   3.70            7
tt     27 C   1 to 30         3.61            7
tt     125 C  7, 13, 18, 22   3.39            7
slow   -40 C  1 to 30         4.03            7
slow   27 C   7, 13, 18, 22   3.91            7
slow   125 C  7, 13, 18, 22   3.66            7
fast   -40 C  7, 13, 18, 22   3.32            7
fast   27 C   7, 13, 18, 22   3.30            7
fast   125 C  1 to 30         3.14            7
====== ====== =============== =============== ==========

The mean of error_pct over the 30 seeds is 1.30% at tt and at fast and 1.39% at slow.
Seeds 7, 13, 18 and 22 are the four worst at those three points, and they alone were run at the other six.
The worst seed is the same at every corner and temperature, because the area draw of the HBT units, which dominates, does not depend on either.
The seeds shift with any change of the netlist in any block, since every instance takes its draws from one sequence.

A copy of the normal-mode operating point was run once at every corner and temperature against scoutpa with pa_replica emptied of devices.
The choke current moved by at most 0.008% between the two (fast, 125 C), and the block's own VCC current was below 0.1 uA.

A TEST toggle with 2 ns edges on the whole scoutpa, outside the project's testbenches, showed ITEST within 1% of its final value 0.11 us after the rising edge and below 1 uA 41 ns after the falling edge, at tt (27 C) and at slow (-40 C).
The choke current settled within 1% in 0.08 us after either edge.

Open points
-----------

Test mode adds the bank's current, which follows Q1's: it is 6.3 mA at slow and 7.9 mA at fast, so iq_test_ma reaches 17.5 mA at fast with nominal models and 18.6 mA under mismatch.

Under mismatch the bank's collector-emitter voltage falls to 0.453 V at slow, -40 C (seed 10), 3 mV above the 0.45 V floor.
A smaller divider diode would cost more of this margin, and a larger one would raise the systematic error at fast.

One run made while the other blocks were being changed (seed 9, slow, -40 C) reached its normal-mode operating point only by the transient fallback, and the same seed converged normally on the present netlist.
The testbench cannot see the fallback itself, so its log must be checked for it.

The self-heating npn13G2 model prints one warning about a NaN in its temperature limiting during gmin stepping.
The r3_cmc model reports V(i,c) above vmax for some rppd resistors of the cascode at tt.

Design failures
---------------

A first divider diode of 2000u/1u needed 1.20 V of source-gate voltage at 7 mA at slow, -40 C, which would have left the bank at 0.2 V.
The diode was widened to moderate inversion (20000u/1u, later 30000u/1u).

A base switch of 6000u (PMOS) and 600u (NMOS) dropped 0.41 mV at slow, 125 C, where the base current is 28 uA and both halves barely conduct.
The drop moved the error by -0.4 points.
The PMOS was widened to 12000u, with its well on BIAS, for 0.19 mV.

The undegenerated divider (20000u/1u against 200u/1u) gave a systematic error from -0.19% (slow, -40 C) to +1.06% (fast, 125 C) and a standard deviation of 1.61% over 30 seeds at tt.
The bank's collectors sat up to 0.27 V above Q1's at fast, 125 C, XMO's threshold mismatch in moderate inversion added about 0.4% in quadrature, and its drain voltage differed from the diode's by up to 0.3 V.
About 61 mV of rppd source degeneration narrowed the range to -0.29% to +0.65%, but left the bank at 0.442 V at slow, -40 C, below the 0.45 V floor.
The diode and XMO were widened by half to 30000u and 300u, which gave 0.471 V there, a range of -0.18% to +0.79% and a deviation of 1.50% over 30 seeds at tt.
These runs used a scratch testbench with an ideal 0.65 mA IREF and the linearizer and cascode of that time.

The degeneration resistors first had their body terminal on VCC, and r3_cmc warned about their terminal voltages during the normal-mode operating point.
The body terminal is the substrate, so it now goes to GND like that of every other rppd.

The divider and the base switch were first drawn in 50 um and 30 um fingers (XMD ng = 600, XMO ng = 6, XSWP ng = 400).
Magic extracts every finger as a device, and those 1000 fingers made the extracted core three times slower in every transient.
XMD and XMO now have 150 um fingers (ng = 200 and ng = 2) in one row, and XSWP has 60 um fingers (ng = 200), with the same widths and lengths.

At the ss_bcs_low crossing (ss MOS, bcs passives and HBT, 1.4 V) the bank sat at 0.448 V in test mode, under the 0.45 V floor, because 61 mV of degeneration sat in series with the diode's source-gate drop.
The degeneration units were shortened from 16.5 um to 11 um (41 mV), which raised the bank to 0.490 V at slow, 27 C with nominal models (replica bench, extracted core).
