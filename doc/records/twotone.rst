Two tones against the memoryless model
======================================

The model fits AM-AM and AM-PM to a stepped single tone, so it holds only while the bias follows the envelope. This record drives scoutpa, with the extracted layout of pa_core and the schematics of pa_bias_ref, pa_opamp, pa_detector and the coils, with two equal tones at 2.45 GHz plus and minus half the spacing, each behind the 50 ohm source, into a 50 ohm load. The spacings are 10 MHz and 40 MHz, and each tone carries -13 or -7 dBm of available power. Every corner runs at its own temperature and supply, with VBC at 0.25 V. The model's prediction for the same tones stands beside every transistor figure.

Design target
-------------

At -13 dBm a tone, the two third-order products must lie within 1 dB of each other at both spacings, and each within 1 dB of the model. The table gives the larger of the two differences from the model.

====== ========= ======================== ========================== ======================== ========================== ==========
Corner Temp. (C) Sides apart, 10 MHz (dB) Off the model, 10 MHz (dB) Sides apart, 40 MHz (dB) Off the model, 40 MHz (dB) Target met
====== ========= ======================== ========================== ======================== ========================== ==========
tt     27        0.96                     0.85                       3.73                     2.99                       no
slow   -40       1.60                     1.19                       7.24                     4.29                       no
fast   125       0.69                     0.54                       2.43                     2.45                       no
====== ========= ======================== ========================== ======================== ========================== ==========

At tt, 27 C the model's IM3 holds up to an envelope bandwidth of 10 MHz and fails at 40 MHz. At slow, -40 C the model's IM3 fails even at 10 MHz, the narrowest spacing of this record. At fast, 125 C the model's IM3 holds up to an envelope bandwidth of 10 MHz and fails at 40 MHz. The model's EVM and ACPR rest on the same complex gain, so at a corner that fails at 10 MHz they cannot be trusted for the 20 MHz OFDM channel either.

Method
------

Each run starts from the operating point, switches the tones on over 0.5 ns and lets the bias settle for 60 ns under them before it reads one beat period (the inverse of the spacing). In a 175 ns trial at tt, 27 C and 40 MHz on an earlier core, whose return mirror's gate node D4 settled with a time constant near 8 ns, the products read after 60 ns lay within 0.02 dB of those read four beats later. The settling column of the run tables gives the change of the output's envelope between the start and the end of the read, where the envelope stands at the same phase. In that trial, 0.005 dB of it went with 0.05 dB on the lower third-order product. The base swing column gives the range of Q1's base voltage, averaged over a carrier cycle, during the read.

The output is resampled with a cubic spline onto a uniform grid of 64 points a carrier cycle, shifted in frequency so that the lower tone falls on a bin, and low-passed before the FFT, because a window of one beat would otherwise spread the harmonics and the baseband over the products. The Kaiser filter is 120 dB down from 0.6 times the carrier and reaches 8 ns back, so the read lags the end of the run by half of that. The third-order products lie at f1 - (f2 - f1) and f2 + (f2 - f1), the fifth-order ones at f1 - 2(f2 - f1) and f2 + 2(f2 - f1), and each is given in dBc against the tone on its own side.

The model comes from the compression bench of signoff/scoutpa.toml, run at the same corner and temperature. Its held levels are read as model/bench.py reads them, Amplifier.fit takes their available input, output power and phase, and the limited model passes the same two-tone envelope through its complex gain. The same FFT code reads its output. A memoryless model gives equal sides by construction. The two-tone deck uses the compression bench's options (method=trap reltol=5e-5 klu rshunt=1e12 pivrel=1e-2) and its 5 ps step ceiling, so that the products compare with its levels.

tt, 27 C
--------

The model is fitted to 11 held levels from -24.0 to 4.0 dBm of available input. The extracted pa_core of these runs has the netlist digest b007e16fd9.

Third-order products:

============= =========== =========== ================= ================ =========== ================= ================ ================
Spacing (MHz) Level (dBm) Lower (dBc) Lower model (dBc) Lower diff. (dB) Upper (dBc) Upper model (dBc) Upper diff. (dB) Sides apart (dB)
============= =========== =========== ================= ================ =========== ================= ================ ================
10            -13         -23.62      -22.78            -0.85            -22.66      -22.78            +0.12            0.96
10            -7          -16.91      -17.04            +0.14            -17.10      -17.04            -0.06            0.19
40            -13         -25.77      -22.78            -2.99            -22.04      -22.78            +0.74            3.73
40            -7          -16.49      -17.04            +0.55            -17.45      -17.04            -0.41            0.96
============= =========== =========== ================= ================ =========== ================= ================ ================

Fifth-order products:

============= =========== =========== ================= ================ =========== ================= ================ ================
Spacing (MHz) Level (dBm) Lower (dBc) Lower model (dBc) Lower diff. (dB) Upper (dBc) Upper model (dBc) Upper diff. (dB) Sides apart (dB)
============= =========== =========== ================= ================ =========== ================= ================ ================
10            -13         -31.53      -31.66            +0.14            -31.92      -31.66            -0.26            0.39
10            -7          -34.03      -32.42            -1.61            -31.33      -32.42            +1.09            2.70
40            -13         -32.38      -31.66            -0.72            -32.70      -31.66            -1.03            0.32
40            -7          -38.79      -32.42            -6.38            -28.51      -32.42            +3.91            10.29
============= =========== =========== ================= ================ =========== ================= ================ ================

Runs, with the output power of each tone and the time ngspice took on one thread, from the deck's writing to the waveform's:

================= ============= =========== ========================================================================================================== ========================================== =============== ============= ===========
Run               Spacing (MHz) Level (dBm) Folder                                                                                                     Output a tone, lower / upper (model) (dBm) Base swing (mV) Settling (dB) ngspice (s)
================= ============= =========== ========================================================================================================== ========================================== =============== ============= ===========
compression sweep                           build/run/records-twotone-sweep-tt27/spec/compression/tt_temp_27.0                                                                                                                  368
two tones         10            -13         build/run/records-twotone-tones-tt27/spec/twotone/tt_level_-13.0_settle_6e-08_spacing_10000000.0_temp_27.0 5.29 / 5.29 (5.24)                         11.04           +0.002        466
two tones         10            -7          build/run/records-twotone-tones-tt27/spec/twotone/tt_level_-7.0_settle_6e-08_spacing_10000000.0_temp_27.0  8.94 / 8.97 (8.94)                         16.58           +0.002        625
two tones         40            -13         build/run/records-twotone-tones-tt27/spec/twotone/tt_level_-13.0_settle_6e-08_spacing_40000000.0_temp_27.0 5.22 / 5.19 (5.24)                         10.90           +0.001        265
two tones         40            -7          build/run/records-twotone-tones-tt27/spec/twotone/tt_level_-7.0_settle_6e-08_spacing_40000000.0_temp_27.0  8.91 / 8.98 (8.94)                         19.64           +0.000        366
================= ============= =========== ========================================================================================================== ========================================== =============== ============= ===========

slow, -40 C
-----------

The model is fitted to 11 held levels from -24.0 to 4.0 dBm of available input. The extracted pa_core of these runs has the netlist digest b007e16fd9.

Third-order products:

============= =========== =========== ================= ================ =========== ================= ================ ================
Spacing (MHz) Level (dBm) Lower (dBc) Lower model (dBc) Lower diff. (dB) Upper (dBc) Upper model (dBc) Upper diff. (dB) Sides apart (dB)
============= =========== =========== ================= ================ =========== ================= ================ ================
10            -13         -30.21      -29.02            -1.19            -28.62      -29.02            +0.40            1.60
10            -7          -14.21      -14.28            +0.07            -14.33      -14.28            -0.05            0.12
40            -13         -33.31      -29.02            -4.29            -26.07      -29.02            +2.95            7.24
40            -7          -14.00      -14.28            +0.29            -14.63      -14.28            -0.34            0.63
============= =========== =========== ================= ================ =========== ================= ================ ================

Fifth-order products:

============= =========== =========== ================= ================ =========== ================= ================ ================
Spacing (MHz) Level (dBm) Lower (dBc) Lower model (dBc) Lower diff. (dB) Upper (dBc) Upper model (dBc) Upper diff. (dB) Sides apart (dB)
============= =========== =========== ================= ================ =========== ================= ================ ================
10            -13         -26.91      -26.59            -0.32            -27.10      -26.59            -0.51            0.19
10            -7          -30.39      -30.93            +0.53            -30.95      -30.93            -0.03            0.56
40            -13         -27.87      -26.59            -1.28            -28.83      -26.59            -2.24            0.96
40            -7          -29.48      -30.93            +1.45            -29.80      -30.93            +1.13            0.32
============= =========== =========== ================= ================ =========== ================= ================ ================

Runs, with the output power of each tone and the time ngspice took on one thread, from the deck's writing to the waveform's:

================= ============= =========== ================================================================================================================ ========================================== =============== ============= ===========
Run               Spacing (MHz) Level (dBm) Folder                                                                                                           Output a tone, lower / upper (model) (dBm) Base swing (mV) Settling (dB) ngspice (s)
================= ============= =========== ================================================================================================================ ========================================== =============== ============= ===========
compression sweep                           build/run/records-twotone-sweep-slow-40/spec/compression/slow_temp_-40.0                                                                                                                  366
two tones         10            -13         build/run/records-twotone-tones-slow-40/spec/twotone/slow_level_-13.0_settle_6e-08_spacing_10000000.0_temp_-40.0 5.75 / 5.75 (5.72)                         10.09           +0.001        600
two tones         10            -7          build/run/records-twotone-tones-slow-40/spec/twotone/slow_level_-7.0_settle_6e-08_spacing_10000000.0_temp_-40.0  8.05 / 8.06 (8.05)                         31.56           +0.001        721
two tones         40            -13         build/run/records-twotone-tones-slow-40/spec/twotone/slow_level_-13.0_settle_6e-08_spacing_40000000.0_temp_-40.0 5.74 / 5.70 (5.72)                         10.74           +0.000        307
two tones         40            -7          build/run/records-twotone-tones-slow-40/spec/twotone/slow_level_-7.0_settle_6e-08_spacing_40000000.0_temp_-40.0  8.05 / 8.07 (8.05)                         33.75           -0.000        390
================= ============= =========== ================================================================================================================ ========================================== =============== ============= ===========

fast, 125 C
-----------

The model is fitted to 11 held levels from -24.0 to 4.0 dBm of available input. The extracted pa_core of these runs has the netlist digest b007e16fd9.

Third-order products:

============= =========== =========== ================= ================ =========== ================= ================ ================
Spacing (MHz) Level (dBm) Lower (dBc) Lower model (dBc) Lower diff. (dB) Upper (dBc) Upper model (dBc) Upper diff. (dB) Sides apart (dB)
============= =========== =========== ================= ================ =========== ================= ================ ================
10            -13         -23.49      -22.95            -0.54            -22.81      -22.95            +0.14            0.69
10            -7          -23.72      -23.96            +0.24            -23.77      -23.96            +0.19            0.05
40            -13         -25.40      -22.95            -2.45            -22.97      -22.95            -0.02            2.43
40            -7          -23.09      -23.96            +0.87            -23.16      -23.96            +0.80            0.08
============= =========== =========== ================= ================ =========== ================= ================ ================

Fifth-order products:

============= =========== =========== ================= ================ =========== ================= ================ ================
Spacing (MHz) Level (dBm) Lower (dBc) Lower model (dBc) Lower diff. (dB) Upper (dBc) Upper model (dBc) Upper diff. (dB) Sides apart (dB)
============= =========== =========== ================= ================ =========== ================= ================ ================
10            -13         -34.83      -35.02            +0.19            -35.00      -35.02            +0.01            0.17
10            -7          -26.57      -25.65            -0.91            -25.32      -25.65            +0.33            1.25
40            -13         -35.62      -35.02            -0.60            -35.03      -35.02            -0.01            0.59
40            -7          -29.21      -25.65            -3.55            -24.78      -25.65            +0.88            4.43
============= =========== =========== ================= ================ =========== ================= ================ ================

Runs, with the output power of each tone and the time ngspice took on one thread, from the deck's writing to the waveform's:

================= ============= =========== ================================================================================================================ ========================================== =============== ============= ===========
Run               Spacing (MHz) Level (dBm) Folder                                                                                                           Output a tone, lower / upper (model) (dBm) Base swing (mV) Settling (dB) ngspice (s)
================= ============= =========== ================================================================================================================ ========================================== =============== ============= ===========
compression sweep                           build/run/records-twotone-sweep-fast125/spec/compression/fast_temp_125.0                                                                                                                  290
two tones         10            -13         build/run/records-twotone-tones-fast125/spec/twotone/fast_level_-13.0_settle_6e-08_spacing_10000000.0_temp_125.0 3.50 / 3.50 (3.42)                         9.32            +0.003        452
two tones         10            -7          build/run/records-twotone-tones-fast125/spec/twotone/fast_level_-7.0_settle_6e-08_spacing_10000000.0_temp_125.0  9.18 / 9.21 (9.17)                         16.80           +0.005        569
two tones         40            -13         build/run/records-twotone-tones-fast125/spec/twotone/fast_level_-13.0_settle_6e-08_spacing_40000000.0_temp_125.0 3.41 / 3.40 (3.42)                         9.07            +0.001        242
two tones         40            -7          build/run/records-twotone-tones-fast125/spec/twotone/fast_level_-7.0_settle_6e-08_spacing_40000000.0_temp_125.0  9.14 / 9.21 (9.17)                         18.88           +0.000        309
================= ============= =========== ================================================================================================================ ========================================== =============== ============= ===========

The record comes from run folders build/run/records-twotone-* at commit d1ff7b3 with uncommitted changes (deck records/twotone.sp), made by ``make record-twotone``, and doc/records/twotone.log holds its console output.
