EVM floor of ideal limiters
===========================

The model bench's 64-QAM OFDM stream (200 symbols, seed 2450, crest factor 9.57 dB) is passed through ideal memoryless limiters of Rapp's form with no AM-PM, smoothness 1, 2, 3, 5, 10, with the model bench's own code (model/ofdm.py). Each is read at 3 dB back-off from its own output P1dB, as the evm row is: the average output 3 dB below the single-tone output P1dB, and EVM over the used subcarriers after the best complex linear gain is removed. No noise is added.

The EVM at 3 dB back-off is 5.32 % for smoothness 1 and 13.98 % for smoothness 10. Every limiter is above the evm row's 4 %, so no curve that is flat from small signal up to compression meets the row with this stream.

That holds for Rapp's family alone. A curve whose gain steps down by most of a dB to a plateau well below compression can meet it (5 of the 6 curves in the section below, from 0.98 %), because the 1 dB criterion then places P1dB only a tenth of a dB into the compression.

Limiters
--------

Input and output P1dB are those of the limiter with a saturated output of 20 dBm and unity gain. Total is the error of the whole sampled output, in band and out of band, after the best linear gain. Input reference puts the average input 3 dB below the input P1dB instead. Small-signal reference takes the error against the limiter's small-signal gain instead of the best linear gain.

========== ================ ================= =================== ======= ========= =================== ==========================
Smoothness Input P1dB (dBm) Output P1dB (dBm) Average input (dBm) EVM (%) Total (%) Input reference (%) Small-signal reference (%)
========== ================ ================= =================== ======= ========= =================== ==========================
1          14.13            13.13             11.04               5.32    6.61      5.40                11.49
2          18.84            17.84             15.80               8.94    11.02     9.02                13.95
3          19.99            18.99             17.00               11.09   13.67     11.06               15.72
5          20.67            19.67             17.72               12.98   16.04     12.82               17.34
10         20.95            19.95             18.01               13.98   17.35     13.81               18.08
========== ================ ================= =================== ======= ========= =================== ==========================

Curves with a plateau
---------------------

Each curve is the product of a Rapp limiter (saturated output 20 dBm) and a gain step of the given size, a logistic in dB against input power 1.5 dB wide, centred 28 dB under the curve's own input P1dB, with no AM-PM. Plateau spread is the range of the gain from 20 dB under the P1dB input up to it, and plateau drop the small-signal gain less the plateau's highest gain. Such a curve meets the evm row only by where its 1 dB point falls. Its plateau lies within a tenth or two of a dB of the 1 dB criterion, so a plateau that wanders by 0.2 dB sets P1dB at its first dip, up to 14 dB early, and the plateau takes 0.8 to 0.95 dB from the gain that the main row reads at -10 dBm, where the design review table (DR22) gives scoutpa 0.63 dB of margin at slow, 125 C. The shape would break the p1db and main rows, so the evm row is out of reach within the locked rows, and the shape is not a design target.

========= ========== ================ ================= ================= =================== =======
Step (dB) Smoothness Input P1dB (dBm) Output P1dB (dBm) Plateau drop (dB) Plateau spread (dB) EVM (%)
========= ========== ================ ================= ================= =================== =======
0.8       2          14.92            13.92             0.80              0.20                3.14
0.9       2          13.37            12.37             0.90              0.10                1.80
0.95      2          11.84            10.84             0.95              0.05                0.98
0.8       3          17.24            16.24             0.80              0.20                5.39
0.9       3          16.18            15.18             0.90              0.10                3.59
0.95      3          15.15            14.15             0.95              0.05                2.26
========= ========== ================ ================= ================= =================== =======

Check against a closed form
---------------------------

An ideal envelope clipper, the limit of large smoothness, on a complex Gaussian envelope has Bussgang's closed form: with the clip amplitude r times the rms envelope, the output power is 1 - exp(-r^2) of the input's, the gain of the correlated part is 1 - exp(-r^2) + sqrt(pi)/2 r erfc(r), and the rest is distortion. At 3 dB back-off the stream sits at r = 1.257. The closed form gives a gain of 0.8780 and a total distortion of 17.28 %; the stream through the clipper gives 0.8762 and 17.56 %, and an EVM over the used subcarriers of 14.11 %. The remaining difference is the stream's envelope, which is close to but not exactly Gaussian over 200 symbols.

Against the architecture's figures
----------------------------------

The paragraph EVM floor of the section Linearity: flat gain to P1dB of scoutpa architecture gives 5.0 to 13 % for smoothness 1 to 10 with a 10 dB crest-factor stream. The project's code gives 5.32 to 13.98 %, higher by 0.3 and 1.0 points. Three causes were tried and none explains the difference:

- the crest factor: the streams below, from 9.57 to 11.88 dB, move the EVM by at most 0.40 points, since the distortion comes from the body of the envelope's distribution, not from its rare peaks;
- the back-off: taken at the input instead of the output, the EVM moves by at most 0.17 points;
- the reference gain: against the small-signal gain the EVM is higher still, 11.49 to 18.08 %.

==== ======= ================= ===================== ======================
Seed Symbols Crest factor (dB) EVM, smoothness 1 (%) EVM, smoothness 10 (%)
==== ======= ================= ===================== ======================
2450 200     9.57              5.32                  13.98
1    200     10.26             5.43                  14.38
2    200     10.85             5.38                  14.25
2450 2000    11.88             5.32                  14.03
==== ======= ================= ===================== ======================

That paragraph gives neither its stream nor its EVM definition, so the difference stays unexplained. It does not change the conclusion: the floor of Rapp's family lies above the row at every smoothness.

Run
---

The record was made by ``make record-evm-floor`` at commit ad2ca28 with uncommitted changes in 12 s. It runs no simulation; every figure is from the model bench's OFDM code and the limiters alone.
