OFDM record
===========

The behavioural model (a memoryless AM-AM and AM-PM spline against available input power) is fitted to the 33 levels of the fine power sweep of the extracted core at tt, 1.5 V and 27 C. A 64-QAM OFDM stream of 2000 symbols is passed through it at several back-off levels, and EVM and ACPR are read from the output envelope. The fitted model has its output P1dB at 14.09 dBm (0.14 dBm of available input) and a small-signal gain of 14.95 dB.

EVM at 3 dB back-off is 15.57 % and ACPR is -22.7 dB. The stretch row evm asks for at most 4 %, which the model misses by a wide margin.

Results
-------

Back-off is that of the average output below the single-tone output P1dB. Peak margin is the top level of the sweep less the stream's peak input, and a negative margin means that the peaks reach the model's clip.

============= =================== ==================== ================ ======= =========
Back-off (dB) Average input (dBm) Average output (dBm) Peak margin (dB) EVM (%) ACPR (dB)
============= =================== ==================== ================ ======= =========
0             6.07                14.09                -9.94            33.60   -15.4
1             -0.49               13.09                -3.38            26.72   -18.1
2             -3.61               12.09                -0.27            20.61   -20.5
3             -5.69               11.09                1.81             15.57   -22.7
4             -7.28               10.09                3.40             11.73   -24.5
6             -9.71               8.09                 5.83             7.83    -26.7
8             -11.63              6.09                 7.75             7.84    -27.3
============= =================== ==================== ================ ======= =========

At 0, 1 and 2 dB of back-off the stream's peaks pass the top level of the sweep (8.00 dBm), where the model holds the top level's output amplitude and phase, so those rows rest on that clip rather than on simulated levels.

The fitted gain rises by 3.58 dB above its small-signal value up to -7 dBm of input before it compresses, so the stream meets AM-AM and AM-PM distortion at every back-off in the table, not only near P1dB.

The same model with the 200-symbol stream of the model testbench gives 15.51 % and -22.7 dB at 3 dB back-off (crest factor 9.57 dB), against 15.57 % and -22.7 dB with 2000 symbols.

EVM is the rms error over all used subcarriers after the best complex linear gain is removed. The output noise floor is not added, so the figures hold distortion alone. At the noise floor of about -154 dBm/Hz that the model testbench reports at tt, the noise in the used band lies more than 85 dB below the average output at every back-off in the table and would not change the EVM in the second decimal.

Stream
------

============= ========================================================================
Parameter     Value
============= ========================================================================
Modulation    64-QAM on every used subcarrier
Channel       20 MHz, sampled at 20 MHz
FFT           64 points, 52 used subcarriers, no DC
Cyclic prefix 16 samples, symbol edges tapered over 16 samples
Oversampling  4 times (80 MHz)
Record        2000 symbols, seed 2450
Crest factor  11.88 dB (peak to average of the 2000-symbol stream)
ACPR          worse adjacent 20 MHz channel at 20 MHz offset, Welch, Hann, 1024 points
Back-off      average output below the single-tone output P1dB of the model
============= ========================================================================

Run
---

The record was made by ``make record-ofdm`` at commit 57eed08 with uncommitted changes in 24 s. It read build/run/records-sweep/spec/fine_sweep/tt_temp_27.0/fine_sweep.txt, the waveform of run folder build/run/records-sweep that ``make record-sweep`` left at commit 96b4240 with uncommitted changes. No simulation is run here.
