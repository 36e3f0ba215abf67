Behavioural model
=================

The model is memoryless. The complex gain of the amplifier is a function of the available input power alone, with gain and phase each a cubic spline against input power in dBm, fitted to a single-tone sweep made on the extracted core at the run's own corner.
The spline has zero slope at the lowest level, where the stage is flat.
Below the lowest level the small-signal gain and phase hold, and above the top level the envelope path holds the top level's output amplitude and phase.
A query of gain or phase outside the fitted range is an error.

Beside the amplifier, the model holds the quiescent supply current against temperature, the detector's VPD against output power and temperature, and the output noise floor.

Runs
----

The command bench (model/bench.py) makes five ngspice runs at the corner it is given:

============ ===================================================================================
Run          Content
============ ===================================================================================
sweep        the compression bench's eleven held levels, -24 to 4 dBm available in 63 ns, with its
             options and time step, then one level of 8 dBm held 6 ns
drive        10 ns 3 dB below the model's own input P1dB, then 10 ns at it, with the supply current
noise        ngspice .noise at the output, 2.44 to 2.46 GHz, KLU off, each device's part kept
quiescent    operating points at -40, 27 and 125 C, no RF, sparse solver
detector     pa_shell alone, seven output levels of 40 ns at -40, 27 and 125 C
============ ===================================================================================

The sweep, drive, noise and quiescent runs simulate scoutpa with the extracted core and the schematic shell.
Each run's log ends with the CPU time that ngspice took.

The sweep reads its levels, its .options line (trap, reltol 5e-5, KLU with a pivot tolerance of 1e-2) and its tran line (5 ps step and ceiling) from the compression bench's deck (benches/compression.sp) each time it runs, so the model fits the same stepped tone, held as long, that the compression rows read, and a change of that deck reaches the model without an edit here.
The bench stops if the deck holds more or fewer than one such line, or a field it cannot read.
The drive uses the same options and time step.
The 8 dBm level above the deck's top keeps the OFDM stream's peaks inside the fitted range at most corners; the bench prints the distance as peak_margin_db, the top level less the stream's peak input at the back-off level.

The drive's two levels are the model's input P1dB less 3 dB, where the EVM of the evm row is read, and the input P1dB itself; neither is one of the fitted levels.
The bench stops if a held level differs from its aim by more than 0.001 dB.
gain_error_db, the row model_gain, is the magnitude of the model's gain less the transistors' gain at the P1dB level.
phase_error_p1db_deg, gain_error_backoff_db and phase_error_backoff_deg are the signed errors, model less transistors, at the P1dB level and at the level 3 dB below it (whose input is printed as backoff_drive_input_dbm).
icc_rf_ma is the mean supply current over the last five cycles of the P1dB level, which now follows 10 ns of the lower level.

OFDM test signal
----------------

EVM and adjacent-channel power are predicted from the single-tone curves with a fixed-seed 64-QAM OFDM stream:

=================== ====================================================
Parameter           Value
=================== ====================================================
Channel             20 MHz, sampled at 20 MHz before 4 times oversampling
FFT                 64 points, 52 used subcarriers, no DC
Cyclic prefix       16 samples
Record              200 symbols, seed 2450, noise seed 1
Crest factor        9.6 dB (peak to average of the stream)
Back-off            average output 3 dB below the single-tone output P1dB
Also printed        EVM at 6 dB back-off, and the back-off where it is 4%
=================== ====================================================

The best complex linear gain is removed before the subcarriers are demodulated, and the output noise floor from the .noise run is added as white noise.

Bias drift
----------

The quiescent run takes the supply current at -40, 27 and 125 C with `option temp` in one ngspice call.
A quadratic through the three points is the model's current against temperature, and iq_drift_model_pct is its signed largest deviation from the 27 C value over -40 to 125 C.

The RF-on supply current at the P1dB drive is not fitted over temperature.
Direct ngspice runs of a copy of the drive deck at -40, 27 and 125 C (build/run/model-scratch, not part of the bench) showed that the current takes about 12 ns of the drive to settle, within 0.1 mA, at every temperature.
Read 6 ns into the drive, its fitted drift is -12.5%, against -9.3% read at 13.9 ns (48.9, 44.9 and 40.7 mA).
A settled figure needs two more 14 ns drives of about 60 s each, which do not fit the budget below.

Detector
--------

The detector run simulates pa_shell alone (the bias reference, the detector, the match and the coils, all schematic) with the drawn core replaced by a 2.45 GHz current source into OUT.
A first AC run gives the transfer impedance from OUT to RFOUT, 32.3 ohm at tt, and alterparam scales the current so that the envelope is the peak voltage across the 50 ohm load.
Because the current enters at the collector node, the network between OUT and RFOUT is exactly the one in scoutpa, and the core's own output impedance changes only the current needed.
VBC is driven at 0.25 V through 1 kohm, and IREF drives 1.2 kohm, which holds the pin near the 0.92 V that the core's input gives it at quiescence.
The levels are 1 ns ramps, because with 0.5 ns ramps the run stopped with a time step too small in XQD at the start of a ramp.

VPD is read as in the detector testbench (measure/detector.py) and interpolated at -4 to 6 dBm of output in 2 dB steps.
A straight line in dBm fitted to the 27 C points (fit_detector) gives vpd_slope_mv_db and vpd_0dbm_mv.
detector_error_db is the signed worst error of the output power read back through that line at any of the three temperatures, so it holds the line's own misfit as well.
detector_drift_db is the part due to temperature alone, the change of VPD from 27 C divided by the slope.

Noise of the resistors
----------------------

The rppd resistors make noise in the .noise run.
The kit's rppd is an r3_cmc (OSDI) instance, and the run keeps each device's part in the noise1 plot, which the bench writes as an ASCII raw file (noise_parts.raw).
noise_rppd_share_pct is the share of the output noise power at 2.45 GHz that all poly resistor instances make together.

At tt, 27 C (build/run/model-tt) it is 50.4%.
The largest parts are XRB1 of pa_linearizer (89 ohm into Q1's base, 24.5%), XRIN of pa_cascode (150 ohm across the input, 10.3%), XR2 of pa_linearizer (7.7%) and XR3 of pa_linearizer (5.7%).
The 50 ohm source makes 31.3% and the transistors together about 16%.

The model over its whole curve
------------------------------

Before the sweep took the compression bench's levels, it held nine levels of 4 ns each on gear at reltol 1e-4 with a 16 ps ceiling.
At the same corner and temperature the compression bench's levels then sat off the model's curve by up to 0.69 dB of gain (fast, 125 C, -4 dBm of input, the top of the expansion) and 2.3 deg of phase (slow, -40 C, 4 dBm), in the clean-clone sign-off of commit d063f8f.
Two causes added up: the bias was still moving at the end of the 4 ns levels (the return mirror's gate then settled with 11 to 13 ns, linearizer note, section Return speed), and gear with a 16 ps ceiling integrates the tone coarsely: a trial of that sweep at one corner against a 3 ps reference, whose folder was not kept, read the gain at 1 to 8 dBm 0.43 to 0.50 dB high and the phase 2 to 6 deg low.
The model's own row could not see this, because the drive run used the same short levels and the same integration, and the gain at P1dB agreed.

The sweep now runs the compression bench's own levels and integration, so the two read the same curve.
The drive at 3 dB below P1dB is the check at a drive that the model did not fit; its aim, with the comparison below, is a gain within 0.25 dB and a phase within 1 deg over the curve up to P1dB.

Comparison with the compression bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each model corner runs at its own temperature, so the model at tt, slow and fast is set against the compression levels at tt, 27 C, slow, -40 C and fast, 125 C.
The tables give the model's gain and phase at each compression level, less the bench's, from the sign-off run of the clean-clone .ci/run of commit a258ad4 under taskset -c 0,1 (build/signoff/scoutpa), extracted core, made by doc/model_comparison.py from the model's sweep waveform and the compression bench's waveform of the same run.
The phase of each bench level is brought onto the model's turn of 360 deg before the difference.

.. include:: model_comparison.rst

Up to the bench's input P1dB the model lies within 0.021 dB of gain and 0.34 deg of phase of the compression levels at every corner, and within 0.055 dB and 0.66 deg over all levels up to 4 dBm, so the aim of 0.25 dB and 1 deg is reached at every corner, from 0.69 dB and 2.3 deg before the sweep ran the bench's levels.
At the levels that the model fits, its sweep and the compression bench run the same deck lines, so what remains comes from the spline and from the compression bench's second copy, the plain mirror, which shares its time step; the phase difference grows with drive, to 0.7 deg at 4 dBm.

The drive levels that the model did not fit give, in the same run (model less transistors):

============ =============== ================= ===================== =======================
Corner       Gain at P1dB    Phase at P1dB     Gain 3 dB below P1dB  Phase 3 dB below P1dB
============ =============== ================= ===================== =======================
tt, 27 C     +0.002 dB       -0.015 deg        -0.004 dB             +0.020 deg
slow, -40 C  +0.004 dB       -0.032 deg        +0.001 dB             +0.023 deg
fast, 125 C  +0.002 dB       -0.006 deg        -0.003 dB             -0.001 deg
============ =============== ================= ===================== =======================

The drive holds each level 10 ns from a standing start, shorter than the compression levels' history, and still meets the model within 0.004 dB and 0.03 deg, where the core before the faster return gave 0.07 dB and 0.04 deg (clean-clone sign-off of 88e1d03).
gain_error_db, the row model_gain, went from 0.04 to 0.12 dB (clean-clone sign-off of 79ff959) to 0.011 to 0.028 dB (88e1d03), to 0.001 to 0.004 dB (d1ff7b3), to 0.002 to 0.005 dB (a96bf31) and to 0.002 to 0.004 dB (a258ad4).

EVM against back-off
--------------------

The stretch row evm reads the EVM at 3 dB back-off, the stream's average output 3 dB below the single-tone output P1dB.
The bench prints beside it the EVM at 6 dB back-off (evm_6db_pct) and the back-off at which the predicted EVM falls to 4% (backoff_4pct_db), found by Brent's method between 0 and 30 dB of back-off, with the output noise floor added as in evm_pct.
The datasheet's table "Model against the transistors, and the EVM it predicts" gives them at the three corners.

In the sign-off run of the clean-clone .ci/run of commit a258ad4 under taskset -c 0,1 (build/signoff/scoutpa), the EVM at 3 dB back-off is 15.05 to 15.29%, at 6 dB back-off 7.36 to 7.90%, and it falls to 4% only at 18.7 dB (slow, -40 C) to 20.6 dB (fast, 125 C) of back-off.
The back-off is so deep because the gain expands before it compresses, by 3.3 to 3.7 dB at the three model corners (gain_expansion_db of the compression bench in the same run): the gain rises from -24 dBm of input up to -8.5 to -4.5 dBm, and 17 dB below P1dB the stream's peaks, 9.6 dB above its average, still reach into that rise.
Flat gain below compression is the lever; the linearizer note records the three attempts at it, and the floor below bounds what flat gain alone can give.

Envelope bandwidth
~~~~~~~~~~~~~~~~~~

The model is memoryless, so it holds only while the bias follows the envelope.
The record "Two tones against the memoryless model" (make record-twotone, commit a96bf31, extracted core) drives two equal tones 10 and 40 MHz apart at -13 and -7 dBm of available input a tone, at each corner at its own temperature, and reads the third- and fifth-order products on both sides beside the model fitted to the same corner's compression run.
At -13 dBm a tone the two third-order products lie 0.95, 1.64 and 0.67 dB apart at 10 MHz (tt, slow, fast) and 3.69, 7.45 and 2.37 dB apart at 40 MHz, and the larger departure from the model is 0.86, 1.23 and 0.53 dB at 10 MHz and 3.00, 4.47 and 2.41 dB at 40 MHz.
On the first drawn core, whose return settled with 11 to 13 ns, the sides stood 2.8 and 10.7 dB apart at tt, 27 C.
The model's IM3 therefore holds within 1 dB up to an envelope bandwidth of 10 MHz at tt, 27 C and fast, 125 C, and not at slow, -40 C, and at 40 MHz at no corner.
A 20 MHz OFDM channel lies between the two spacings, so the EVM and ACPR that the model predicts are a memoryless estimate: at tt and fast they rest on a model that holds over half the channel's envelope bandwidth, and at slow on one that is already 1.2 dB off at 10 MHz.
The design target of the two products within 1 dB of each other and of the model at both spacings is missed at every corner and listed in signoff/pending.
Y, the base of Q4, which Q3 restores through its 58.5 kohm base lead, is the slowest bias node left (linearizer note, section Return speed).

EVM floor
~~~~~~~~~

The record "EVM floor of ideal limiters" (make record-evm-floor, doc/records) passes the bench's own stream through ideal memoryless limiters of Rapp's form with no AM-PM, each read at 3 dB back-off from its own output P1dB as the row is.
Smoothness 1, 2, 3, 5 and 10 give 5.32, 8.94, 11.09, 12.98 and 13.98% (record at commit cae1a5b, model code alone, no simulation).
So no curve that is flat from small signal up to compression meets 4% at 3 dB back-off with this stream: at that back-off the stream's rms envelope is 0.71 of the P1dB tone's peak, so for a Rayleigh envelope exp(-2), or 13.5%, of its samples lie above the P1dB tone's amplitude, where the gain is already 1 dB down.
That is shown for Rapp's family alone.
The same record adds curves whose small-signal gain steps down by 0.8 to 0.95 dB to a plateau that holds within 0.05 to 0.2 dB from 20 dB under the P1dB drive up to P1dB, with Rapp's soft saturation (smoothness 2 and 3) and no AM-PM, and five of the six meet 4% (0.98 to 3.59%).
They meet it only because the 1 dB criterion places their P1dB a tenth of a dB into the compression.
On scoutpa such a plateau would break two locked rows (DR22 of the design review table): a plateau that wanders by 0.2 dB puts P1dB at its first dip, up to 14 dB early, and it takes 0.8 to 0.95 dB from the gain at -10 dBm that the main row reads, against 0.63 dB of margin at slow, 125 C.
The evm row is therefore out of reach within the locked rows, and the shape is not a design target.
The record checks the code against Bussgang's closed form for an ideal clipper on a complex Gaussian envelope (gain 0.8762 against 0.8780, total distortion 17.56% against 17.28%), and finds the EVM over the used subcarriers 80% of the total distortion, the rest falling outside the channel.
The section Linearity: flat gain to P1dB of scoutpa architecture gives 5.0 to 13% for the same limiters with a 10 dB crest-factor stream.
The project's figures are 0.3 to 1.0 points higher; the record shows that neither the crest factor (9.6 to 11.9 dB, at most 0.4 points), nor the back-off taken at the input (at most 0.17 points), nor the reference gain explains it, and the architecture does not give its stream or EVM definition, so the difference stays unexplained.
pytest holds the floor: tests/test_model.py asserts that every Rapp limiter lies above 4% and that the EVM rises with the smoothness, and that a plateau curve of 0.9 dB meets 4%.

Results of the earlier sweep
----------------------------

These figures were made before the sweep took the compression bench's levels, with nine levels of 4 to 6 ns on gear.
The noise, quiescent and detector runs have not changed since; the amplifier and EVM figures are superseded by those of the section above.


The figures below come from one signoff sim run of the bench at tt, 1.5 V and 27 C (build/run/model-tt), made with a copy of the configuration that lists the bench.
The amplifier, noise and quiescent figures come from the extracted core with the schematic shell, and the detector figures from the schematic shell alone.
They are single runs at one corner, not sign-off runs.

============================== ============== ==============================================
Figure                         Value          Meaning
============================== ============== ==============================================
p1db_input_dbm                 0.25 dBm       model input P1dB
p1db_dbm                       14.15 dBm      model output P1dB
gain_p1db_model_db             13.90 dB       model gain at the P1dB drive
gain_p1db_transistor_db        13.94 dB       gain of the drive run
gain_error_db                  0.04 dB        the row model_gain (at most 0.5 dB)
ampm_deg                       10.1 deg       AM-PM of the model up to P1dB
icc_rf_ma                      44.9 mA        supply current at the P1dB drive
noise_floor_dbm_hz             -153.9 dBm/Hz  output noise floor
noise_rppd_share_pct           50.4 %         share of it from poly resistors
backoff_input_dbm              -5.29 dBm      average input at 3 dB back-off
peak_margin_db                 3.72 dB        top level above the stream's peak input
evm_pct                        15.4 %         the stretch row evm (at most 4%)
acpr_db                        -22.8 dB       adjacent channel against the main channel
iq_ma                          9.04 mA        quiescent supply current, 27 C
iq_drift_model_pct             -1.93 %        fitted quiescent drift, -40 to 125 C
vpd_slope_mv_db                5.83 mV/dB     27 C line, -4 to 6 dBm
vpd_0dbm_mv                    55.1 mV        the line at 0 dBm
vpd_residual_mv                3.67 mV        worst misfit of the line at 27 C
vpd_spread_mv                  1.93 mV        largest VPD change over temperature at a level
detector_error_db              0.81 dB        worst read-back error through the 27 C line
detector_drift_db              0.19 dB        part of it due to temperature
detector_settle_mv             0.05 mV        VPD movement over the last 4 ns of a level
============================== ============== ==============================================

The quiescent points are 8.86, 9.04 and 9.18 mA at -40, 27 and 125 C, against a drift of 1.94% from the quiescent testbench at tt (build/run/model-quiescent-tt), which steps thirteen temperatures.
VPD at 27 C is 35.4 mV at -4 dBm and 93.7 mV at 6 dBm, against 35 mV and 99 mV in the detector testbench on the whole schematic IP, where the collector's harmonics reach the detector too.

The EVM is far above the 4% of the stretch row.
It is the same 15.4% that the earlier sweep ending at 4 dBm gave with its top level held (build/run/model-base), so the clip did not cause it.
A 9.6 dB crest factor at 3 dB back-off drives the peaks well into compression, where the output rises by only 0.19 dB from 4 to 8 dBm of input.
The VPD line bends, because the detector's slope grows from 3.7 mV/dB between -4 and -2 dBm to 7.9 mV/dB between 4 and 6 dBm, so most of detector_error_db is the misfit of a straight line.

Run time
--------

In the sign-off run of the clean-clone .ci/run of commit 88e1d03 under taskset -c 0,1 (build/signoff/scoutpa) the runs' logs record these CPU times, in seconds; the two-core run had a record (make record-vbc) running on the other six cores, so they hold some contention:

=========== ====== ====== ======
Run         tt     slow   fast
=========== ====== ====== ======
sweep       220.2  245.7  230.4
drive       66.2   74.8   80.2
noise       5.3    3.4    6.8
quiescent   8.3    10.5   18.8
detector    23.6   21.1   23.8
total       323.6  355.5  360.0
=========== ====== ====== ======

The sweep of the compression bench's levels costs about twice the earlier short sweep, and the drive's second level about 30 s more.
The tables below are those of the earlier sweep.

The bench must stay under about 300 s of one core for a run at tt.
The CPU times below are those that the runs' logs record, for three runs of the bench at tt.
The first ran with no other run of the bench's own beside it, on a machine whose load average stood near 2, and the other two ran beside a quiescent testbench and other work, with load averages of 5 to 6.

=========== =========== =========== =====================
Run         model-tt-   model-tt    model-fault/model-tt
            alone
=========== =========== =========== =====================
sweep       190.3 s     232.8 s     222.5 s
drive       64.0 s      79.7 s      65.7 s
noise       5.1 s       6.0 s       4.3 s
quiescent   6.1 s       7.4 s       5.1 s
detector    22.8 s      25.0 s      22.4 s
total       288.3 s     350.9 s     320.0 s
=========== =========== =========== =====================

The run folders are under build/run.
The extraction of the core, which signoff makes before the bench, is not counted.
The CPU time of a run grows with the load on the machine, so the 300 s hold only for a run on an otherwise quiet machine.
The figures of build/run/model-tt-alone equal those of build/run/model-tt.

Planted fault
-------------

tests/faults/rref_rhigh.patch draws Rref of pa_bias_ref in rhigh, sized for the same 3.33 kohm at 27 C.
rhigh has a temperature coefficient near -2300 ppm/K, and the loop forces VBC across Rref, so IREF and the quiescent current follow it.
On a copy of the project with the patch applied (build/run/model-fault/repo), the quiescent testbench at tt gives drift_pct = 26.6% against the 8% of the row iq_drift (build/run/model-fault/quiescent-tt), where the clean project gives 1.94%.
The model bench on the same copy at tt (build/run/model-fault/model-tt) moves iq_drift_model_pct from -1.93% to +26.6%, with quiescent points of 7.60, 8.93 and 11.30 mA at -40, 27 and 125 C.

Shorter runs
------------

For the CI budget the sweep's levels were then cut from 6 ns to 4 ns and the drive from 14 ns to 10 ns, and the quiescent run went to the sparse solver at reltol 1e-5, because KLU lost its operating point at slow, -40 C.
The figures above come from the longer runs.
With the shorter runs (build/run/lead-model2, signoff sim of the listed bench, extracted core and schematic shell) the bench gives:

======================== ============ ============
Figure                   tt, 27 C     slow, -40 C
======================== ============ ============
p1db_dbm                 14.08 dBm    12.87 dBm
gain_error_db            0.08 dB      0.04 dB
evm_pct                  15.3 %       15.1 %
acpr_db                  -22.9 dB     -23.1 dB
noise_floor_dbm_hz       -153.9       -154.6
iq_drift_model_pct       -1.93 %      -2.28 %
icc_rf_ma                44.6 mA      39.0 mA
detector_error_db        0.81 dB      0.78 dB
CPU time of the bench    212 s        230 s
======================== ============ ============

At fast, 125 C, the bench with the longer runs (build/run/lead-model) gave gain_error_db 0.06 dB and evm_pct 15.3%.
The icc_rf_ma of a 10 ns drive is read before the supply current has settled (about 12 ns), so it reads about 0.4 mA under the 14 ns figure at tt.

Status
------

The bench is listed in the sign-off configuration, and its row model_gain runs at the three locked corners.
The RF-on supply current is printed at the run's own temperature only, so its drift over temperature is not in the model.
