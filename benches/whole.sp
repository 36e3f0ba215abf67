* scoutpa from power-up: supply ramp and a test-mode cycle, then an RF burst
.include nominal.inc
.include ../design/scoutpa.sp
* the burst is 25 ns, since the return settles within about 2 ns; a 15 ns burst read the gain 0.02 dB low
.param teston=2u testoff=3u rfstart=5n rfstop=30n
.param level=0.2 ramp=1 tone=0
* rshunt gives every node a 1 Tohm path to ground, without which an npn13G2 of the replica bank stalled the
* operating point of the extracted core at some corners and mismatch samples
.options method=gear reltol=1e-4 klu rshunt=1e12

* supply ramp from zero with a 1 us edge, flat once ramp is 0
VCC vcc 0 pwl(0 {vdd*(1-ramp)} 0.1u {vdd*(1-ramp)} 1.1u {vdd})
VVBC vbcsource 0 {vbc}
RVBC vbcsource vbc 1k

* test pin cycles after start-up, with 2 ns edges; the tester forces ITEST only in test mode
VTEST test 0 pwl(0 0 {teston} 0 {teston+2n} {vdd} {testoff} {vdd} {testoff+2n} 0)
VITEST itestforce 0 pwl(0 0 {teston} 0 {teston+2n} {vitest} {testoff} {vitest} {testoff+2n} 0)
RITEST itestforce itest 1
RVPD vpd 0 1meg
CVPD vpd 0 2p

XDUT rfin rfout vbc test vpd itest vcc 0 scoutpa
RLOAD rfout 0 50

* -10 dBm available tone behind 50 ohm, open-circuit amplitude 0.2 V, on only in the second run
VENV env 0 pwl(0 0 {rfstart} 0 {rfstart+1n} {level*tone} {rfstop} {level*tone} {rfstop+1n} 0)
BSOURCE src 0 V = v(env)*sin(2*pi*2.45e9*(time - rfstart))
RSOURCE src rfin 50

.control
save v(vcc) v(env) v(src) v(rfout) v(test) i(vcc)

* power-up and test-mode cycle, no RF
tran 10p 4u 0 5n
let icc = -i(vcc)
wrdata whole_power.txt v(vcc) v(test) icc

* the burst starts from the operating point that the power-up run settled to
alterparam ramp = 0
alterparam tone = 1
reset
* the burst runs on trapezoidal integration, which came nearer than gear to runs held to 3 ps steps (0.003 dB
* against 0.03 dB at tt and 27 C, 0.07 dB against 0.12 dB at slow and 125 C) over a quarter fewer time points
* trap stopped with a time step too small on the core's npn13G2 in the model's sweep at fast and -5 dBm, so a
* stronger burst goes back to gear
option method=trap
* the tone holds the step near 10 ps by itself, and the 100 ps limit lets the tail after the burst run fast
tran 16p 120n 0 100p
let icc = -i(vcc)
wrdata whole_rf.txt v(env) v(src) v(rfout) icc
.endc
.end
