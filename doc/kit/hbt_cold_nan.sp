* npn13G2 self-heating iterate below 0 K under plain newton
* kit.inc holds the kit's hbt and resistor libraries and the .param selft, start.inc any start values
.include kit.inc
.include start.inc

VCC vcc 0 1.5
I1 vcc y 44u
XQ3 y b3 0 0 npn13G2 Nx=1
R2Y y b3 58.5k
XQ4 vcc y 0 0 npn13G2 Nx=1 selft={selft}

* plain newton only: no gmin or source stepping, no transient op
.control
optran 1 0 0 0 1n 0
option gminsteps=0 srcsteps=0
op
rusage totiter
print v(y) v(b3) v(xq3.t) v(xq4.t)
.endc
.end
