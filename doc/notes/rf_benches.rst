RF benches
==========

Time step through an RF burst
-----------------------------

The whole bench ramps the supply and runs for about 10 us, so its transient
cannot take a 10 ps maximum step throughout. With a 1 ns maximum step and the
tone made by a B source (envelope times sine), ngspice took steps of about
380 ps during the burst, one per cycle, since nothing in the truncation-error
control followed the tone. A pulse source on a dummy resistor now places
breakpoints every 10 ps through the burst only, so the burst is resolved while
the rest of the run takes long steps.

Cost of the compression sweep
-----------------------------

The first compression deck held 18 levels for 9 ns each, on scoutpa and on the
plain-mirror copy. One run took 20 minutes at tt on one thread: with about 330
self-heating VBIC instances, ngspice spends its time in device evaluation (the
KLU solver gave no gain), and at strong drive the step falls to about 2.5 ps
whatever the maximum step. The levels above -6 dBm of input settle within 3 ns
and the expansion region within 0.15 dB over 9 ns, so the deck now holds 14
levels for 7 ns each, finer only near compression.
