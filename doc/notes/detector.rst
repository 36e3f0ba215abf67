Power detector
==============

Design
------

The detector senses the cascode collector (OUT) through a 35 fF sense capacitor
XCS. The RF reaches node ANODE, the shorted base and emitter of XQD, so the
base-collector junction of XQD conducts on the positive peaks. Its mean current
flows through the load XRL and sets VPD, which the 0.1 pF XCF and the pin load
filter. ANODE is biased from the tap of a divider, XRA from VCC over the
compensating diode XQDC, through XR1. XQDC is also base-emitter shorted, so its
base-collector drop follows that of XQD over temperature and the quiescent
level of VPD is set by the ratio of the two current densities and by
XRL/(XR1 + XRL).

With no RF the quiescent level of VPD is a few tens of millivolts and
proportional to absolute temperature. The rectified part falls with temperature, because the
diode needs a few thermal voltages more of drive at 125 C than at -40 C.
XQDC has twice the area of XQD and XRA is sized so that the two slopes
cancel near 0 dBm output, which leaves the largest spread at the ends of the
range.

XRL (4 kohm) and the 2 pF of the pin load set the settling time of VPD, about
9 ns. XR1 (8 kohm) feeds the bias to ANODE and loads the sense node, so it sets
the power taken from the output.

Ports
-----

=======  =========================================================
Port     Function
=======  =========================================================
SENSE    cascode collector, DC near VCC and up to 0.9 V peak of RF
VPD      detector output, drives 1 Mohm in parallel with 2 pF
VCC      supply, 1.4 to 1.6 V
GND      ground and substrate
=======  =========================================================

Devices
-------

=======  ===============================  ==========================================
Device   Size                             Role
=======  ===============================  ==========================================
XQD      npn13G2, Nx = 1                  detecting base-collector diode
XQDC     npn13G2, Nx = 2                  compensating diode in the divider
XRA      rppd 0.5 um x 30.8 um, 16 kohm   divider
XR1      rppd 0.5 um x 15.4 um, 8 kohm    bias feed to ANODE
XRL      rppd 0.5 um x 7.7 um, 4 kohm     load
XCS      cap_cmim 4.8 um x 4.8 um, 35 fF  sense capacitor
XCF      cap_cmim 8.2 um x 8.2 um, 0.1 pF ripple filter
XCW      cparasitic 50 fF                 estimated route to the pin
=======  ===============================  ==========================================

Results
-------

All figures come from schematic transistors. The block figures were taken with
a block testbench that is not kept in the project. It drives SENSE from an
ideal source of VCC - 40 mV plus a 2.45 GHz tone through 20 ohm, with 0.2 V of
amplitude taken as -4 dBm at the output and 0.63 V as 6 dBm, and holds each
level 40 ns. The spread is the largest change of VPD over -40, 0, 27, 85 and
125 C at any level from -4 to 6 dBm. The power share is the RF power taken
through XCS against the output power, at -4 dBm where it is largest.

=======  =======  ===========  ==========  ===========  ==============
Corner   VCC (V)  Spread (mV)  VPD at -4   VPD at 6     Power share
                               dBm (mV)    dBm (mV)
=======  =======  ===========  ==========  ===========  ==============
tt       1.5      5.9          67.9        180.5        0.74%
slow     1.4      6.8          67.2        177.4        0.70%
fast     1.6      4.9          67.4        180.3        0.78%
=======  =======  ===========  ==========  ===========  ==============

The supply current is 48 uA at tt and 27 C, 38 uA at slow and 61 uA at fast.

Figures of the whole IP come from benches/detector.sp under signoff at the
three corners, with the schematic of every block; they are in the README's
table of results.

Testbench
---------

The testbench steps a 2.45 GHz tone from -25 to -7 dBm available power in
six levels 3.6 dB apart, 40 ns a level with 0.5 ns ramps, which covers -4 to 6 dBm at the
output from the highest gain (tt, -40 C, 18.3 dB) to the lowest (slow, 125 C).
It runs -40, 27 and 125 C in one deck and writes time, the envelope, v(rfout)
and v(vpd) for each. The measurement takes the fundamental of v(rfout) into
50 ohm and the mean of VPD over the last 10 cycles of each held level, and
interpolates VPD at the fixed output levels, linearly in dBm. It also prints
vpd_settle_mv, the largest change of VPD's two-cycle mean over the last 4 ns of
any level, which the project row detector_settled holds below 0.5 mV.
The transient runs with gear integration, reltol 1e-4, KLU and an 8 ps maximum
step.

The specification holds VPD on schematic transistors, so this testbench builds
scoutpa from pa_shell (everything around the drawn core) and a schematic copy of
pa_core with its estimated wire loads, and never simulates the extracted core.
That keeps one detector run near 8 minutes, where the extracted core would have
taken it past the 30-minute limit of a whole sign-off run.

Problems met
------------

The first sizing had XR1 = 5 kohm, which took about 1% of the output power at
-4 dBm, mostly as RF loss in XR1. XR1 and XRL were raised to 20 kohm.

At 20 kohm the settling time into the 2 pF pin load was about 30 ns, and on
the whole IP 40 ns levels left VPD 20 mV short of its final value. XR1 and XRL
were lowered to 8 kohm. The greater detector current then tilted the drift
upward at high levels, and XQDC was doubled in area and XRA lowered to 16 kohm
to rebalance it.

The first testbench used nine 60 ns levels in 2 dB steps, because the gain
range at the corners was not known. It took about 220 s of CPU a temperature
on the whole IP. It was cut to seven 40 ns levels in 3 dB steps once the gain range at the
corners (12.3 to 18.3 dB at the low end) was measured.

At tt and 125 C the whole IP stopped with a timestep too small in the
common-base stage of the cascode (XQS or XQCB_1 in pa_cascode) shortly after
the input reached -7 dBm, where Qcb's base-collector junction comes to about
0.47 V of forward bias on the downswing. Trapezoidal integration, gear without
KLU, more Newton iterations per point (itl4 = 100) and an 8 ps maximum step at
reltol 1e-3 all stopped near the same point. Gear with reltol 1e-4, KLU and an
8 ps maximum step ran through, as the compression bench had.

With the 8 kohm load the VPD node settled with about 13 ns, and on the whole IP
VPD still rose by 10, 7, 5.5, 4 and 2.9 mV in successive 4 ns windows of a
28 ns level near 2 dBm of output, so every level read 5 to 8 mV low. Longer
levels at that time constant would have doubled the run. XRL was halved to
4 kohm, which halves VPD and the drift with it (1.7 mV at tt against 80 mV),
the levels were lengthened to 40 ns, the seven levels became six, and the
five temperatures were cut to -40, 27 and 125 C. A sweep that went on to
-5 dBm with a 16 ps maximum step stopped with a time step too small on the
schematic core's XQS at slow, -40 C, so the top level stays at -7 dBm and the
step at 8 ps. At tt, 27 C vpd_settle_mv is 0.32 mV (detector bench,
schematic core).
