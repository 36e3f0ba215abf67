RF benches
==========

Time step through an RF burst
-----------------------------

The whole bench ramps the supply and runs for several microseconds, so its
transient cannot take a 10 ps maximum step throughout. With a 1 ns maximum step
and the tone made by a B source (envelope times sine), ngspice took steps of
about 380 ps during the burst, one per cycle, since nothing in the
truncation-error control followed the tone.

A pulse source on a dummy resistor then placed breakpoints every 10 ps through
the burst only. Each breakpoint restarts the integrator, and under signoff the
run stopped with a timestep too small in Qcb or in the detector's XQDC at tt,
27 C, at fast, -40 C and at slow, -40 C, a few tens of nanoseconds into the
burst. Breakpoints every 5 ps failed the same way.

The bench now makes two runs. The first ramps the supply with a 1 ns maximum
step and cycles TEST, with no RF. The second starts from the operating point,
with the supply flat, and runs the -10 dBm burst and its recovery with the
compression bench's settings (gear, reltol 1e-4, KLU, 8 ps maximum step).
measure/whole.py fails when the current before the burst differs by more than
0.5% from the current that the first run settled to. Under signoff all nine
corner and temperature points then ran through.

Cost of the compression sweep
-----------------------------

The first compression deck held 18 levels for 9 ns each, on scoutpa and on the
plain-mirror copy. One run took 20 minutes at tt on one thread: with about 330
self-heating VBIC instances, ngspice spends its time in device evaluation (the
KLU solver gave no gain), and at strong drive the step falls to about 2.5 ps
whatever the maximum step. The levels above -6 dBm of input settle within 3 ns
and the expansion region within 0.15 dB over 9 ns, so the deck then held 14
levels for 7 ns each, finer only near compression. For the CI budget it then
held 11 levels (-24, -12, -7, -5.5, -4, -2, -1, 0, 1, 2.5 and 4 dBm) for 5 to
7 ns. The settling record showed that this grid read the expansion 0.25 to
0.51 dB low, so the 11 levels are now -24, -15, -11, -8.5, -6.5, -4.5, -2.5,
-1, 0.5, 2 and 4 dBm, with the levels of the expansion held longest, in the
same 63 ns and with a 5 ps step limit (the linearizer note gives the trials).
