Fine power sweep
================

The sweep drives scoutpa with the extracted layout of pa_core (schematics of pa_bias_ref, pa_opamp, pa_detector and the coils) at the tt corner, 1.5 V and 27 C, with VBC at 0.25 V. A 2.45 GHz tone behind 50 ohm steps in 1 dB from -24 to 8 dBm of available input power into a 50 ohm load. Each level below -4 dBm is held 7 ns and every other level 5 ns, because the bias settles slowest at low drive. The transient uses Gear integration, KLU, reltol 5e-5 and a 16 ps largest step.

The record comes from run folder build/run/records-sweep at commit 96b4240 with uncommitted changes, made by ``make record-sweep`` (deck records/fine_sweep.sp, 16 min of wall time).

Results
-------

================================== =====================
Quantity                           Value
================================== =====================
small-signal gain (lowest level)   14.95 dB
largest gain                       18.53 dB at -7 dBm in
output P1dB                        14.09 dBm
input P1dB (available)             0.14 dBm
Psat (highest output in the sweep) 14.52 dBm at 8 dBm in
AM-PM up to P1dB                   9.76 deg
second harmonic at P1dB            -27.2 dBc
third harmonic at P1dB             -29.7 dBc
supply current, lowest level       9.42 mA
supply current at P1dB             44.13 mA
================================== =====================

Every level is read over its last five carrier cycles. P1dB is where the gain first falls 1 dB below its value at the lowest level, interpolated linearly between levels, and the harmonics at P1dB are interpolated there in the same way. AM-PM is the largest phase change from the lowest level up to the P1dB input.

Note that the gain of the class-AB stage first rises with drive, by 3.58 dB up to -7 dBm of input, before it compresses. P1dB is still taken against the gain at the lowest level.

.. image:: fine_sweep.png
   :alt: output power, gain and phase change against available input power

Levels
------

Phase is the output's phase against the source, relative to the lowest level.

========= ========== ========= =========== ======== ======== ========
Pin (dBm) Pout (dBm) Gain (dB) Phase (deg) H2 (dBc) H3 (dBc) ICC (mA)
========= ========== ========= =========== ======== ======== ========
-24.00    -9.05      14.95     0.00        -23.9    -53.5    9.42
-23.00    -7.99      15.01     0.06        -22.9    -54.3    9.56
-22.00    -6.93      15.07     0.07        -22.0    -55.1    9.72
-21.00    -5.85      15.15     0.15        -21.0    -54.6    9.90
-20.00    -4.76      15.24     0.23        -20.1    -55.2    10.13
-19.00    -3.65      15.35     0.32        -19.2    -55.7    10.41
-18.00    -2.52      15.48     0.44        -18.3    -55.5    10.76
-17.00    -1.35      15.65     0.54        -17.5    -54.5    11.22
-16.00    -0.14      15.86     0.76        -16.5    -54.4    11.81
-15.00    1.12       16.12     0.95        -15.7    -52.8    12.57
-14.00    2.42       16.41     1.15        -14.9    -53.3    13.50
-13.00    3.77       16.77     1.47        -14.0    -51.8    14.67
-12.00    5.17       17.17     1.75        -13.3    -49.8    16.15
-11.00    6.58       17.58     1.97        -12.8    -48.8    17.99
-10.00    7.87       17.87     1.37        -13.3    -55.5    20.22
-9.00     9.12       18.12     0.04        -14.4    -42.1    23.02
-8.00     10.35      18.35     -1.85       -16.1    -36.7    26.43
-7.00     11.53      18.53     -4.07       -18.5    -33.9    30.46
-6.00     12.43      18.43     -5.58       -21.4    -32.3    34.20
-5.00     12.99      17.99     -6.31       -24.4    -31.3    36.90
-4.00     13.35      17.35     -6.99       -26.8    -30.7    38.88
-3.00     13.63      16.63     -7.65       -28.4    -30.3    40.74
-2.00     13.84      15.84     -8.41       -28.5    -30.1    42.17
-1.00     13.98      14.98     -9.13       -27.9    -29.9    43.16
0.00      14.08      14.08     -9.69       -27.3    -29.7    44.01
1.00      14.16      13.16     -10.18      -26.7    -29.7    44.84
2.00      14.23      12.23     -10.59      -26.1    -29.6    45.36
3.00      14.28      11.28     -10.89      -25.7    -29.6    45.70
4.00      14.33      10.33     -11.10      -25.1    -29.5    46.19
5.00      14.38      9.38      -11.35      -24.5    -29.4    46.82
6.00      14.43      8.43      -11.63      -23.9    -29.4    47.31
7.00      14.47      7.47      -11.94      -23.3    -29.5    47.70
8.00      14.52      6.52      -12.29      -22.8    -29.6    48.28
========= ========== ========= =========== ======== ======== ========
