Output stage and match
======================

Stability above 4 GHz
---------------------

The first cascode used a high-pass output match (series 2.3 pF, shunt 2.4 nH at
RFOUT) and a 26 ohm series resistor in the common-base bypass. In an S-parameter
run of the cascode and linearizer with an ideal 0.65 mA reference (schematic, tt,
27 C) the gain stayed near 16 dB up to 10 GHz, and |S22| rose above 1 from
5 GHz, so Rollett K fell to -1.03 at 9.4 GHz. The common-base stage with a
resistive base and a capacitive emitter shows a negative output resistance at
high frequency, and the high-pass match passed it to the port.

The fix has three parts: the bypass series resistor was cut to 10 ohm, a 2 kohm
and 0.2 pF shunt feedback path was placed from OUT to BASE, and the match was
changed to a low-pass network (series coil, shunt capacitor at RFOUT) that
removes the gain above 4 GHz. The same schematic run then gave K of at least 1.4.

Ringing at the collector in saturation
--------------------------------------

With the low-pass match alone, the compression bench (schematic, tt, 27 C, the
detector replaced by a 1 Mohm resistor) drove the collector from 0.1 V to 4.7 V
at the P1dB drive, and the collector-base peak of Qcb reached 3.6 V against a
BVcbo near 3.8 V. The waveform showed three spikes per cycle: the collector
capacitance and the 1 nH series coil resonated near 3f0, and the clipped
collector current excited that resonance.

A 2 pF cap_cmim from OUT to ground now shorts the harmonics, the choke was cut
to 2 nH to resonate it, and the series coil and shunt capacitor were tuned again
for 22 ohm at the collector (1.8 nH, 1.3 pF). In the scratch sweep of the
cascode, linearizer and match (schematic, ideal 0.65 mA reference) the collector
peak fell to 2.6 V at tt and 3.0 V at fast, 125 C, with collector-base peaks of
1.4 V and 1.8 V.

Gain at slow, 125 C
-------------------

After the harmonic short, the S-parameter bench on scoutpa gave 10.7 dB at slow,
125 C, below the 11 dB row, because gm falls with temperature at a fixed
quiescent current. The stability margin was then ample (K of at least 1.8), so
the input shunt resistor was raised from 83 to about 150 ohm and the feedback resistor
from 0.94 to 2 kohm. The same bench then gave 13.1 dB at slow, 125 C and K of
1.84 at fast, -40 C.

Time step at 125 C
------------------

The detector bench on scoutpa stopped at tt, 125 C, 253 ns into its sweep, with
ngspice's "Timestep too small" on XQS, the diode under the common-base bias
divider. The compression bench stopped in the same way on the plain-mirror copy
of the cascode at tt, 125 C and +2.5 dBm of input. The node voltages were
ordinary at that moment. A 2 pF capacitor across the diode did not help,
while switching off the diode's self-heating network with the kit's instance
parameter selft=0 let the same run finish. The diode carries 0.27 mA at 0.73 V,
so the lost self-heating is about 2 K, or 3 mV on the common-base bias.

That switch does not survive extraction, and it only hid the cause. With the
12-level compression sweep the plain-mirror copy stopped again at tt, 125 C,
50 ns into the sweep, on XQS with selft=0, and at the ss_bcs_low crossing
(ss MOS, bcs passives and HBT, 1.4 V, 125 C) 47 to 66 ns in. Under strong drive
Qcb's mean base current rises and pulls the common-base node down, and the diode,
fed only from that node through XRBOT, loses its current; the kit's model then
stalls the time step. The diode now has a feed of its own from VCC, XRDIODE
(3.3 kohm), which keeps about 0.2 mA in it whatever the common-base node does.
It raises the node by about 2 mV. The same tt, 125 C compression run, with
XRDIODE added to the plain-mirror copy, ran through both with and without
selft=0, so selft=0 was removed and every npn13G2 keeps the kit's self-heating.

Headroom of Q1 at slow, -40 C
-----------------------------

The first common-base bias divider put one VBE plus 81% of the supply above it
on the Qcb base. At 1.4 V and -40 C that left Q1 with a VCE of 0.418 V
(quiescent bench, schematic, slow corner), below the 0.45 V floor of the model's
valid range. The top resistor was cut from 560 to 300 ohm, so the share is now
89% and Q1 keeps 0.46 V there. Note that the divider follows the supply, so at
1.6 V and 125 C the Qcb base sits higher than one VBE plus 0.45 V, and Qcb
reaches the edge of saturation on the downswing at a lower output power than
at the cold corner.
