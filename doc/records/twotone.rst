Two tones against the memoryless model
======================================

The model fits AM-AM and AM-PM to a stepped single tone, so it holds only while the bias follows the envelope. This record drives scoutpa, with the extracted layout of pa_core and the schematics of pa_bias_ref, pa_opamp, pa_detector and the coils, with two equal tones at 2.45 GHz plus and minus half the spacing, each behind the 50 ohm source, into a 50 ohm load. The spacings are 10 MHz and 40 MHz, and each tone carries -13 or -7 dBm of available power. Every corner runs at its own temperature and supply, with VBC at 0.25 V. The model's prediction for the same tones stands beside every transistor figure.

Design target
-------------

At -13 dBm a tone, the two third-order products must lie within 1 dB of each other at both spacings, and each within 1 dB of the model. The table gives the larger of the two differences from the model.

====== ========= ======================== ========================== ======================== ========================== ==========
Corner Temp. (C) Sides apart, 10 MHz (dB) Off the model, 10 MHz (dB) Sides apart, 40 MHz (dB) Off the model, 40 MHz (dB) Target met
====== ========= ======================== ========================== ======================== ========================== ==========
tt     27        0.95                     0.86                       3.69                     3.00                       no
slow   -40       1.64                     1.23                       7.45                     4.47                       no
fast   125       0.67                     0.53                       2.37                     2.41                       no
====== ========= ======================== ========================== ======================== ========================== ==========

At tt, 27 C the model's IM3 holds up to an envelope bandwidth of 10 MHz and fails at 40 MHz. At slow, -40 C the model's IM3 fails even at 10 MHz, the narrowest spacing of this record. At fast, 125 C the model's IM3 holds up to an envelope bandwidth of 10 MHz and fails at 40 MHz. The model's EVM and ACPR rest on the same complex gain, so at a corner that fails at 10 MHz they cannot be trusted for the 20 MHz OFDM channel either.

Method
------

Each run starts from the operating point, switches the tones on over 0.5 ns and lets the bias settle for 60 ns under them before it reads one beat period (the inverse of the spacing). In a 175 ns trial at tt, 27 C and 40 MHz on an earlier core, whose return mirror's gate node D4 settled with a time constant near 8 ns, the products read after 60 ns lay within 0.02 dB of those read four beats later. The settling column of the run tables gives the change of the output's envelope between the start and the end of the read, where the envelope stands at the same phase. In that trial, 0.005 dB of it went with 0.05 dB on the lower third-order product. The base swing column gives the range of Q1's base voltage, averaged over a carrier cycle, during the read.

The output is resampled with a cubic spline onto a uniform grid of 64 points a carrier cycle, shifted in frequency so that the lower tone falls on a bin, and low-passed before the FFT, because a window of one beat would otherwise spread the harmonics and the baseband over the products. The Kaiser filter is 120 dB down from 0.6 times the carrier and reaches 8 ns back, so the read lags the end of the run by half of that. The third-order products lie at f1 - (f2 - f1) and f2 + (f2 - f1), the fifth-order ones at f1 - 2(f2 - f1) and f2 + 2(f2 - f1), and each is given in dBc against the tone on its own side.

The model comes from the compression bench of signoff/scoutpa.toml, run at the same corner and temperature. Its held levels are read as model/bench.py reads them, Amplifier.fit takes their available input, output power and phase, and the limited model passes the same two-tone envelope through its complex gain. The same FFT code reads its output. A memoryless model gives equal sides by construction. The two-tone deck uses the compression bench's options (method=trap reltol=5e-5 klu rshunt=1e12 pivrel=1e-2) and its 5 ps step ceiling, so that the products compare with its levels.

tt, 27 C
--------

The model is fitted to 11 held levels from -24.0 to 4.0 dBm of available input. The extracted pa_core of these runs has the netlist digest e228fa0e5c.

Third-order products:

============= =========== =========== ================= ================ =========== ================= ================ ================
Spacing (MHz) Level (dBm) Lower (dBc) Lower model (dBc) Lower diff. (dB) Upper (dBc) Upper model (dBc) Upper diff. (dB) Sides apart (dB)
============= =========== =========== ================= ================ =========== ================= ================ ================
10            -13         -23.49      -22.63            -0.86            -22.54      -22.63            +0.09            0.95
10            -7          -16.95      -17.08            +0.13            -17.14      -17.08            -0.06            0.19
40            -13         -25.63      -22.63            -3.00            -21.94      -22.63            +0.70            3.69
40            -7          -16.52      -17.08            +0.56            -17.48      -17.08            -0.40            0.96
============= =========== =========== ================= ================ =========== ================= ================ ================

Fifth-order products:

============= =========== =========== ================= ================ =========== ================= ================ ================
Spacing (MHz) Level (dBm) Lower (dBc) Lower model (dBc) Lower diff. (dB) Upper (dBc) Upper model (dBc) Upper diff. (dB) Sides apart (dB)
============= =========== =========== ================= ================ =========== ================= ================ ================
10            -13         -31.58      -31.75            +0.16            -31.97      -31.75            -0.22            0.39
10            -7          -33.78      -32.16            -1.62            -31.07      -32.16            +1.09            2.71
40            -13         -32.43      -31.75            -0.69            -32.70      -31.75            -0.96            0.27
40            -7          -39.07      -32.16            -6.91            -28.28      -32.16            +3.88            10.79
============= =========== =========== ================= ================ =========== ================= ================ ================

Runs, with the output power of each tone and the time ngspice took on one thread, from the deck's writing to the waveform's:

================= ============= =========== ========================================================================================================== ========================================== =============== ============= ===========
Run               Spacing (MHz) Level (dBm) Folder                                                                                                     Output a tone, lower / upper (model) (dBm) Base swing (mV) Settling (dB) ngspice (s)
================= ============= =========== ========================================================================================================== ========================================== =============== ============= ===========
compression sweep                           build/run/records-twotone-sweep-tt27/spec/compression/tt_temp_27.0                                                                                                                  557
two tones         10            -13         build/run/records-twotone-tones-tt27/spec/twotone/tt_level_-13.0_settle_6e-08_spacing_10000000.0_temp_27.0 5.26 / 5.26 (5.21)                         11.37           +0.002        923
two tones         10            -7          build/run/records-twotone-tones-tt27/spec/twotone/tt_level_-7.0_settle_6e-08_spacing_10000000.0_temp_27.0  8.94 / 8.97 (8.94)                         16.39           +0.002        1122
two tones         40            -13         build/run/records-twotone-tones-tt27/spec/twotone/tt_level_-13.0_settle_6e-08_spacing_40000000.0_temp_27.0 5.19 / 5.16 (5.21)                         11.23           +0.001        510
two tones         40            -7          build/run/records-twotone-tones-tt27/spec/twotone/tt_level_-7.0_settle_6e-08_spacing_40000000.0_temp_27.0  8.91 / 8.98 (8.94)                         19.53           -0.000        620
================= ============= =========== ========================================================================================================== ========================================== =============== ============= ===========

slow, -40 C
-----------

The model is fitted to 11 held levels from -24.0 to 4.0 dBm of available input. The extracted pa_core of these runs has the netlist digest e228fa0e5c.

Third-order products:

============= =========== =========== ================= ================ =========== ================= ================ ================
Spacing (MHz) Level (dBm) Lower (dBc) Lower model (dBc) Lower diff. (dB) Upper (dBc) Upper model (dBc) Upper diff. (dB) Sides apart (dB)
============= =========== =========== ================= ================ =========== ================= ================ ================
10            -13         -30.06      -28.83            -1.23            -28.42      -28.83            +0.41            1.64
10            -7          -14.20      -14.27            +0.07            -14.32      -14.27            -0.05            0.12
40            -13         -33.31      -28.83            -4.47            -25.86      -28.83            +2.97            7.45
40            -7          -13.98      -14.27            +0.29            -14.62      -14.27            -0.35            0.64
============= =========== =========== ================= ================ =========== ================= ================ ================

Fifth-order products:

============= =========== =========== ================= ================ =========== ================= ================ ================
Spacing (MHz) Level (dBm) Lower (dBc) Lower model (dBc) Lower diff. (dB) Upper (dBc) Upper model (dBc) Upper diff. (dB) Sides apart (dB)
============= =========== =========== ================= ================ =========== ================= ================ ================
10            -13         -26.87      -26.56            -0.31            -27.07      -26.56            -0.51            0.20
10            -7          -30.42      -30.96            +0.54            -30.97      -30.96            -0.01            0.55
40            -13         -27.85      -26.56            -1.29            -28.81      -26.56            -2.25            0.96
40            -7          -29.49      -30.96            +1.47            -29.71      -30.96            +1.25            0.22
============= =========== =========== ================= ================ =========== ================= ================ ================

Runs, with the output power of each tone and the time ngspice took on one thread, from the deck's writing to the waveform's:

================= ============= =========== ================================================================================================================ ========================================== =============== ============= ===========
Run               Spacing (MHz) Level (dBm) Folder                                                                                                           Output a tone, lower / upper (model) (dBm) Base swing (mV) Settling (dB) ngspice (s)
================= ============= =========== ================================================================================================================ ========================================== =============== ============= ===========
compression sweep                           build/run/records-twotone-sweep-slow-40/spec/compression/slow_temp_-40.0                                                                                                                  665
two tones         10            -13         build/run/records-twotone-tones-slow-40/spec/twotone/slow_level_-13.0_settle_6e-08_spacing_10000000.0_temp_-40.0 5.74 / 5.75 (5.72)                         10.55           +0.001        861
two tones         10            -7          build/run/records-twotone-tones-slow-40/spec/twotone/slow_level_-7.0_settle_6e-08_spacing_10000000.0_temp_-40.0  8.04 / 8.06 (8.04)                         31.58           +0.001        1152
two tones         40            -13         build/run/records-twotone-tones-slow-40/spec/twotone/slow_level_-13.0_settle_6e-08_spacing_40000000.0_temp_-40.0 5.73 / 5.70 (5.72)                         11.22           +0.000        514
two tones         40            -7          build/run/records-twotone-tones-slow-40/spec/twotone/slow_level_-7.0_settle_6e-08_spacing_40000000.0_temp_-40.0  8.04 / 8.06 (8.04)                         33.87           +0.001        685
================= ============= =========== ================================================================================================================ ========================================== =============== ============= ===========

fast, 125 C
-----------

The model is fitted to 11 held levels from -24.0 to 4.0 dBm of available input. The extracted pa_core of these runs has the netlist digest e228fa0e5c.

Third-order products:

============= =========== =========== ================= ================ =========== ================= ================ ================
Spacing (MHz) Level (dBm) Lower (dBc) Lower model (dBc) Lower diff. (dB) Upper (dBc) Upper model (dBc) Upper diff. (dB) Sides apart (dB)
============= =========== =========== ================= ================ =========== ================= ================ ================
10            -13         -23.46      -22.93            -0.53            -22.79      -22.93            +0.14            0.67
10            -7          -24.00      -24.23            +0.24            -24.01      -24.23            +0.22            0.02
40            -13         -25.34      -22.93            -2.41            -22.97      -22.93            -0.04            2.37
40            -7          -23.35      -24.23            +0.88            -23.28      -24.23            +0.95            0.07
============= =========== =========== ================= ================ =========== ================= ================ ================

Fifth-order products:

============= =========== =========== ================= ================ =========== ================= ================ ================
Spacing (MHz) Level (dBm) Lower (dBc) Lower model (dBc) Lower diff. (dB) Upper (dBc) Upper model (dBc) Upper diff. (dB) Sides apart (dB)
============= =========== =========== ================= ================ =========== ================= ================ ================
10            -13         -34.94      -35.13            +0.19            -35.10      -35.13            +0.04            0.16
10            -7          -26.44      -25.55            -0.90            -25.22      -25.55            +0.33            1.23
40            -13         -35.73      -35.13            -0.60            -35.08      -35.13            +0.05            0.65
40            -7          -29.06      -25.55            -3.51            -24.69      -25.55            +0.86            4.37
============= =========== =========== ================= ================ =========== ================= ================ ================

Runs, with the output power of each tone and the time ngspice took on one thread, from the deck's writing to the waveform's:

================= ============= =========== ================================================================================================================ ========================================== =============== ============= ===========
Run               Spacing (MHz) Level (dBm) Folder                                                                                                           Output a tone, lower / upper (model) (dBm) Base swing (mV) Settling (dB) ngspice (s)
================= ============= =========== ================================================================================================================ ========================================== =============== ============= ===========
compression sweep                           build/run/records-twotone-sweep-fast125/spec/compression/fast_temp_125.0                                                                                                                  551
two tones         10            -13         build/run/records-twotone-tones-fast125/spec/twotone/fast_level_-13.0_settle_6e-08_spacing_10000000.0_temp_125.0 3.43 / 3.43 (3.35)                         9.36            +0.003        803
two tones         10            -7          build/run/records-twotone-tones-fast125/spec/twotone/fast_level_-7.0_settle_6e-08_spacing_10000000.0_temp_125.0  9.17 / 9.20 (9.16)                         17.25           +0.005        970
two tones         40            -13         build/run/records-twotone-tones-fast125/spec/twotone/fast_level_-13.0_settle_6e-08_spacing_40000000.0_temp_125.0 3.34 / 3.33 (3.35)                         9.12            +0.001        427
two tones         40            -7          build/run/records-twotone-tones-fast125/spec/twotone/fast_level_-7.0_settle_6e-08_spacing_40000000.0_temp_125.0  9.12 / 9.20 (9.16)                         19.37           +0.000        555
================= ============= =========== ================================================================================================================ ========================================== =============== ============= ===========

The record comes from run folders build/run/records-twotone-* at commit a96bf31 (deck records/twotone.sp), made by ``make record-twotone``, and doc/records/twotone.log holds its console output.
