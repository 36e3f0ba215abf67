Drawn core
==========

Design
------

pa_core (pa_cascode, pa_linearizer and pa_replica) is drawn by layout/pa_core.py with klayout.db from the kit's own devices.
The npn13G2 units are the one-emitter cell of the kit's sg13g2_pr library, Qcb is the kit's npn13G2 PCell with Nx = 4, and every MOS, rppd, cap_cmim, tap and via stack is one of the kit's PCells, placed one at a time.
The wiring is straight metal.
All three regions are drawn with the same primitives, relative to the region's own origin: boxes, paths, cut arrays centred in their box on the 5 nm grid, pad stacks with full cut arrays, the kit's via_stack PCell and the kit's devices.
`make layout` writes build/gds/pa_core.gds, and `make picture` redraws doc/plots/pa_core_layout.png.

Rule LU.b wants a substrate tie within 20 um of every part of N+Activ outside NWell.
The kit's DRC deck flags an N+Activ shape only when the whole shape lies beyond 20 um of every tie, so a wide nMOS tied on one side passes it.
`make layout` therefore measures every part with layout/latchup.py, which grows each tie by a 20 um polygon inscribed in the circle and fails on any N+Activ left outside, and XSWN, whose active is 33.5 um wide, has a tie on each side.
A pytest test draws a copy of the script with XSWN's east tie taken out (tests/faults/xswn_west_tie_only.patch) and expects the measure to report the east 14.5 um of that active.

The core is 702 um by 355 um (249,000 um2 in the pa_core configuration's DRC and LVS run).
Three regions sit side by side, joined by two 30 um routing channels:

============== ============================================================================================
Region         Contents
============== ============================================================================================
linearizer     Q3, Q4, the 42-finger return mirror, C1, C2, CX, R1, RY, R2, R2Y, R3, the two ballasts, XRRET
output array   Q1, the replica bank and Q2 in one array, Qcb, the common-base bias and bypass, CIN, RIN, RFB, CFB
replica        divider XMD and XMO, the 101 degeneration resistors, the base switch, the TEST buffer
============== ============================================================================================

In each channel every net has its own vertical Metal4 track, reached by Metal3 stubs from the facing edges.
BIAS, which runs from the linearizer to the replica's base switch, passes under the output array on Metal5.

Matching
--------

The output array has 24 columns of 10 units, turned by 90 degrees at a pitch of 7.11 um by 6.7 um.
From west to east the columns read D BAABBAABBA CC ABBAABBAAB D, where A is Q1, B the replica bank, C holds Q2 in rows 2 to 7 and D is an edge column.
Q1 and the bank have the same centroid at the middle of the array, and every column runs through all ten rows.
Q2's 12 units sit in the two middle columns, surrounded by Q1, so that Q2 sees Q1's temperature under drive.
The edge columns D hold substrate taps in the place of units.

The divider's output device XMO is the middle device of the single divider row, with 100 of XMD's 150 um fingers on each side.
XRO sits at the centre of the middle row of the 101-unit resistor array.
The ballasts XRB1 and XRBT are identical and sit side by side in one row with R1, R2, R3 and XRRET.

Ports and probed nets
---------------------

Every port and every net that a testbench probes is labelled in the top cell, so that v(xdut.xcore.NET) names the same node on the schematic and on the extracted netlist.

=========================================== =====================================================
Net                                         Use
=========================================== =====================================================
IN, OUT, IREF, TEST, ITEST, VCC, GND        ports
MID, CBB                                    collector of Q1, base of Qcb
X, Y, B2, B3, E4, D4, RET                   linearizer nodes, return current across XRRET
BASE, BIAS, BANKB, COL                      base bias of Q1 and the bank, bank collectors
=========================================== =====================================================

Currents are read as drops across labelled rppd resistors (R1, R2, RY, the ballasts and XRRET).
Each testbench that needs one carries an rppd copy of the same size on a known current, which gives the resistance at its own corner and temperature (benches/resistors.inc).

Extraction
----------

Magic extracts each finger of a multi-finger MOS as a device of its own, and every device is simulated.
The extracted core holds 495 MOS, 223 npn13G2 instances (100 Q1, 100 bank units, 12 Q2, Q4, XQS, eight Nx = 4 Qcb, and Q3, whose four units come out as one Nx = 4 device), 116 resistors and 613 wiring capacitors.
The extracted diode XQS keeps its name, and like every npn13G2 of the core it keeps the kit's self-heating.

Design failures
---------------

The first array had shorted npn13G2 dummies in its edge columns.
LVS drops shorted dummies, but the extracted netlist keeps them, and at tt and 95 C the quiescent testbench stopped on a dummy with no operating point ("timestep too small" in gmin and source stepping), because the kit's self-heating model stalls at zero current.
The edge columns now hold substrate taps.

With the divider and the base switch drawn in 50 um and 30 um fingers, the extracted core held 1099 MOS.
A 4 ns piece of the compression testbench at tt took 26.4 s, of which the MOS took about 19 s.
The divider was redrawn as one row of 150 um fingers (XMD ng = 200, XMO ng = 2) and the switch as one row of 60 um fingers (ng = 200), which brought the same piece to 8.7 s.
The schematic's finger counts follow the layout.

The bypass capacitor XCBYP (80 um by 80 um) is drawn as two 80 um by 40 um halves in parallel, since the DRC deck allows at most 5625 um2 in one MIM (MIM.g).

The first assembly shorted VCC to GND through the channel between the output array and the replica: a wide GND stub drawn as a path ran half its width past its track into a COL stub at the same height.
The stubs are now boxes that end at their track, and the script checks that no two stubs of different nets overlap.

The kit's npn13G2 cell has an Activ ring with no contacts, so a unit whose ring is not contacted is left with an untied substrate terminal.
Contacts and a Metal1 bar on the bottom of each ring tie the substrate of Q3 and Q4.
In the array, taps in the Q2 columns and the edge columns tie the substrate, and LVS finds the substrate terminal of every unit on GND.
