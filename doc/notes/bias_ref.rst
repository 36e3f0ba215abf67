Bias reference
==============

Design
------

pa_bias_ref turns the voltage on VBC into the current that feeds the linearizer.
The op-amp pa_opamp forces VBC across Rref (3.33 kohm of rppd) through a PMOS pass device, and a PMOS output mirror ten times the size of the pass device sources the current out of IREF.
With 75 uA in Rref at VBC 0.25 V, IREF is 0.75 mA, and it follows VBC at 3.0 mA/V over the whole 0.10 to 0.30 V range.

The pass device, Rref and the output mirror sit in their own subcircuit, pa_ref_stage, which pa_bias_ref instantiates next to pa_opamp.
The loop testbench builds exactly these two and opens the loop on the wire between them.

pa_opamp is a current-mirror OTA.
The PMOS input pair runs in weak inversion with its bodies tied to the tail, so that its common-mode range reaches 0.30 V at 1.4 V and -40 C.
Both input drains see NMOS diodes, which are mirrored to the output by unity NMOS and PMOS mirrors.
The only high-impedance node is therefore the output, and the gate capacitance of the pass device and the output mirror (704 um2 of gate) sets the dominant pole of the loop without any added capacitor.
The output swings close to both rails, which the pass gate needs because it sits anywhere from about 0.38 V (slow, -40 C, 1.4 V) to 0.94 V (fast, 125 C, 1.6 V).
The OTA bias comes from a 75 kohm rppd resistor into a PMOS diode, so the block has no zero-current state and needs no start-up circuit.

A 100 kohm rppd pull-down on VBC turns the bias off when the pin is left open.
It loads the VBC source by 2.5 uA at 0.25 V, so a source of 100 ohm costs 0.1% of IREF.

The temperature coefficient of rppd is not compensated.
Rref alone moves IREF by about +0.9% at -40 C and -1.9% at 125 C.
The pin voltage falls with temperature and widens the drain-source voltage of the output mirror, which takes about 0.2% off both ends.
The remaining 1.7% fits the 2.5% that the quiescent-drift budget gives the reference.

Ports
-----

============ ========= ===============================================================
Pin          Direction Description
============ ========= ===============================================================
VBC          in        bias control, 0.10 to 0.30 V, 100 kohm to GND inside
IREF         out       current source into the linearizer, pin between 0.75 and 1.0 V
VCC          supply    1.4 to 1.6 V
GND          supply    ground
============ ========= ===============================================================

pa_ref_stage has the ports GATE, FB, IREF, VCC and GND, and pa_opamp has INP, INN, OUT, VCC and GND.
OUT rises with INP, so FB goes to INP and VBC goes to INN.

Testbenches
-----------

The refloop testbench opens the loop on the FB wire between pa_ref_stage and pa_opamp.
It injects a series voltage and a shunt current at the break in two AC runs and combines them as T = (Tv Ti - 1)/(Tv + Ti + 2), which is exact whatever the impedances on either side.
The injection sources carry no DC, so the operating point is the closed-loop one.
IREF is loaded by the linearizer input: 100 ohm of rppd into ten npn13G2 diodes (Q2) and 10 pF of cap_cmim (C1).
The testbench runs at VBC 0.10, 0.25 and 0.30 V and prints pm_deg, ugf_mhz, loop_gain_db and iref_ua for each.

The biasref_dc testbench loads the whole pa_bias_ref with the same linearizer input.
It prints iref_ua at 27 C, the change at -40 C and 125 C (iref_drift_pct is the larger one), the current with the pin forced to 1.0 V and its loss against the pin at 0.75 V, the VBC voltage and IREF with VBC open, the block's own supply current apart from IREF, and the settling time after a 1 us supply ramp.

Results
-------

Every figure below comes from the schematic with the cparasitic wire loads.
The corners are the locked ones: tt (1.5 V, 27 C), slow (ss, wcs, 1.4 V, -40 C) and fast (ff, bcs, 1.6 V, 125 C).
The refloop figures are at the corner temperature.
The biasref_dc drift is taken over -40, 27 and 125 C at the corner's process and supply, and its iref_ua is the 27 C value.

============================== ========== ========== ========== ==================
Figure                         tt         slow       fast       Testbench
============================== ========== ========== ========== ==================
pm_deg, VBC 0.10 V             80.7       79.0       83.8       refloop
pm_deg, VBC 0.25 V             74.8       72.6       77.3       refloop
pm_deg, VBC 0.30 V             73.4       71.2       76.1       refloop
ugf_mhz, VBC 0.25 V            5.7        5.9        4.8        refloop
loop_gain_db, VBC 0.10 V       43.9       44.4       41.2       refloop
loop_gain_db, VBC 0.25 V       48.1       47.9       47.1       refloop
iref_ua, VBC 0.10 V            301.3      275.4      329.7      refloop
iref_ua, VBC 0.25 V            751.7      687.8      820.8      refloop
iref_ua, VBC 0.30 V            901.9      825.1      984.8      refloop
iref_ua, 27 C                  750.9      682.1      834.4      biasref_dc
iref_drift_pct                 1.73       1.71       1.74       biasref_dc
iref_pin_1v_ua                 748.5      685.5      816.3      biasref_dc
pin_loss_pct                   -0.50      -0.62      -0.44      biasref_dc
vbc_open_v                     0          0          0          biasref_dc
iref_open_ua                   6.5        3.6        14.1       biasref_dc
own_ua                         101        86         118        biasref_dc
startup_us                     0.11       0.28       0.10       biasref_dc
============================== ========== ========== ========== ==================

The spread of IREF between corners follows the rppd sheet resistance of the wcs and bcs corners (+10% and -10%).
The phase margin stays above 70 degrees against the 60 degree target and the 45 degree limit.

Both testbenches were also run outside signoff at every crossing of tt, ss and ff with -40 C and 125 C and with VCC 1.4 V and 1.6 V.
The least phase margin of the twelve runs is 70.0 degrees (ss, -40 C, 1.6 V, VBC 0.30 V).
The largest pin loss is -0.99% (ff, 125 C, 1.4 V), the largest drift 1.75% and the largest residual IREF with VBC open 14.1 uA (ff, 125 C, 1.6 V).
An extra run at VBC 0.30 V (ss, -40 C, 1.4 V) delivers 823 uA with the pin at 1.0 V, 0.66% below its value with the pin at 0.75 V.

Open points
-----------

With VBC open, IREF falls to 4 to 14 uA, not to zero.
At a common mode of 0 V the input pair has little drain-source voltage, and the OTA settles with FB a few millivolts above VBC.
This is under 2% of the nominal current.

The operating point goes through gmin stepping at most corners, and the self-heating npn13G2 load then prints one warning about a NaN in its temperature limiting.
The testbenches set a node set on X (and on GATE in refloop), without which gmin stepping failed at -40 C and source stepping was needed.
At some corners the r3_cmc model reports V(i,c) above vmax for the 100 ohm rppd in the load, which sits 0.7 to 0.9 V above its GND body terminal.
The rppd resistors of the linearizer can be expected to report the same.

Design failures
---------------

The first OTA was a five-transistor stage with a PMOS pair and an NMOS mirror load.
Its output cannot rise above its tail, which sits one source-gate drop above VBC, while the pass gate needs about VCC - 0.6 V at fast, 125 C.
At VBC 0.10 V the tail sat at 0.83 V there, the loop lost regulation with 3.8 dB of loop gain, and IREF read 847 uA instead of 330 uA (refloop, fast, 125 C).
At tt the output sat 0.12 V below the tail at VBC 0.10 V, so the output-side input device was in triode and the loop gain fell to 21 dB (refloop, tt, 27 C).
The OTA was changed to the current-mirror type, whose input drains both sit on NMOS diodes and whose output swings near both rails.
Its loop gain at VBC 0.10 V is 41 to 44 dB.

The first NMOS loads (6u/1u) held the input drains at 0.71 V, only 0.10 V below the tail at VBC 0.10 V (tt, 27 C).
They were widened and lengthened to 20u/2u, which lowers the diode voltage to 0.65 V.

The power-up transient failed its operating point at slow, -40 C, with VCC at 0 V at time zero, because the self-heating HBT stalls at zero current.
The transient now starts with uic from all nodes at zero, which is also the physical start of a supply ramp.

The refloop testbench first took the phase margin as 180 degrees plus the loop phase at the unity-gain frequency.
With the op-amp's inputs swapped, which makes the loop positive at DC, that read 250 degrees at fast, -40 C and passed the 45 degree row.
The margin is now wrapped into -180 to 180 degrees, so such a loop reads about -110 degrees and fails.
