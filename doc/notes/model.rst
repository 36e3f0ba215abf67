Behavioural model
=================

The model is memoryless. The complex gain of the amplifier is a function of the available input power alone, with gain and phase each a cubic spline against input power in dBm, fitted to a coarse single-tone sweep made on the extracted core at the run's own corner.
The spline has zero slope at the lowest level, where the stage is flat.
Below the lowest level the small-signal gain and phase hold, and above the top level the envelope path holds the top level's output amplitude and phase.
A query of gain or phase outside the fitted range is an error.

The command bench (model/bench.py) makes three runs at the corner it is given:

================ ===================================================================
Run              Content
================ ===================================================================
sweep            eight held levels of a 2.45 GHz tone, -24 to 4 dBm available, 6 ns each
drive            one level at the model's own input P1dB, held 14 ns
noise            ngspice .noise at the output, 2.44 to 2.46 GHz, KLU off
================ ===================================================================

The drive level is not one of the fitted levels, and gain_error_db is the difference between the model's gain and the transistors' gain there.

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

Status
------

The library and its tests (tests/test_model.py) are in place, and the bench is not yet listed in the sign-off configuration.
Its first run, at tt and 27 C on the extracted core (build/run/modeltry, 217 s for the three simulations), stopped in the EVM step, because the back-off search needed 4.81 dBm of input and the sweep ends at 4 dBm.
The same waveforms, read again with the saturating model that the bench now uses, give:

========================== ===========
Figure                     Value
========================== ===========
Model input P1dB           0.25 dBm
Model output P1dB          14.15 dBm
Gain at that drive, model  13.90 dB
Gain at that drive, run    13.95 dB
gain_error_db              0.04
Output noise floor         -153.9 dBm/Hz
EVM at 3 dB back-off       15.4 %
ACPR                       -22.8 dB
========================== ===========

These come from one corner and one temperature, not from a sign-off run.
The EVM is far above the 4% of the stretch row, because a 9.6 dB crest factor at 3 dB back-off drives the peaks well into compression.
Note that the peaks also pass the top of the sweep (4 dBm), where the output is still rising (14.42 dBm against 14.23 dBm at 1 dBm), so the held top level acts as a hard clip and reads EVM and ACPR high. A sweep that reaches about 10 dB above the back-off input is needed before the figure can be trusted.
Whether the rppd resistors contribute to the .noise result was not checked yet.
