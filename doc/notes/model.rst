Behavioural model
=================

The model is memoryless. The complex gain of the amplifier is a function of the available input power alone, with gain and phase each a cubic spline against input power in dBm, fitted to a coarse single-tone sweep made on the extracted core at the run's own corner.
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
sweep        nine held levels of a 2.45 GHz tone, -24 to 8 dBm available, 4 ns each
drive        one level at the model's own input P1dB, held 10 ns, with the supply current
noise        ngspice .noise at the output, 2.44 to 2.46 GHz, KLU off, each device's part kept
quiescent    operating points at -40, 27 and 125 C, no RF, sparse solver
detector     pa_shell alone, seven output levels of 40 ns at -40, 27 and 125 C
============ ===================================================================================

The sweep, drive, noise and quiescent runs simulate scoutpa with the extracted core and the schematic shell.
Each run's log ends with the CPU time that ngspice took.

The sweep ends 7.75 dB above the input P1dB at tt (0.25 dBm), so the OFDM stream's peaks stay inside the fitted range.
The bench prints this distance as peak_margin_db, the top level less the stream's peak input at the back-off level.

The drive level is the model's P1dB input itself, which lies between the fitted levels (0.75 dB from the nearest at tt).
The bench stops if the drive's held level differs from it by more than 0.001 dB.
gain_error_db is the difference between the model's gain and the transistors' gain there, and icc_rf_ma is the mean supply current over the last five cycles of the drive.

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

Results
-------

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
