* scoutpa from power-up: supply ramp, an RF burst, then a test-mode cycle
.include nominal.inc
.include ../design/scoutpa.sp
.param rfstart=5u rfstop=5.04u teston=6u testoff=8u
.param level=0.2
.options method=gear reltol=1e-4 klu

* supply ramp from zero, 1 us edge
VCC vcc 0 pwl(0 0 0.1u 0 1.1u {vdd})
VVBC vbcsource 0 {vbc}
RVBC vbcsource vbc 1k

* test pin cycles after the burst, with 2 ns edges
VTEST test 0 pwl(0 0 {teston} 0 {teston+2n} {vdd} {testoff} {vdd} {testoff+2n} 0)
* the tester forces ITEST only in test mode and grounds it otherwise
VITEST itestforce 0 pwl(0 0 {teston} 0 {teston+2n} {vitest} {testoff} {vitest} {testoff+2n} 0)
RITEST itestforce itest 1
RVPD vpd 0 1meg
CVPD vpd 0 2p

XDUT rfin rfout vbc test vpd itest vcc 0 scoutpa
RLOAD rfout 0 50

* -10 dBm available tone behind 50 ohm, open-circuit amplitude 0.2 V
VENV env 0 pwl(0 0 {rfstart} 0 {rfstart+1n} {level} {rfstop} {level} {rfstop+1n} 0)
BSOURCE src 0 V = v(env)*sin(2*pi*2.45e9*(time - rfstart))
RSOURCE src rfin 50

* breakpoints every 10 ps through the burst only, so the tone is resolved while the rest of the run takes long steps
VSTEP stepclock 0 pulse(0 1 {rfstart} 10p 10p 10p 40p 1100)
RSTEP stepclock 0 1k

.control
save v(vcc) v(env) v(src) v(rfout) v(test) i(vcc)
tran 10p 10u 0 1n
let icc = -i(vcc)
wrdata whole.txt v(vcc) v(env) v(src) v(rfout) v(test) icc
.endc
.end
