* scoutpa two equal tones about 2.45 GHz, for the records
.include ../benches/nominal.inc
.include ../design/scoutpa.sp
* the compression bench's integration, so that the products compare with its levels
.options method=trap reltol=5e-5 klu rshunt=1e12 pivrel=1e-2

* spacing in Hz and available power a tone in dBm, set by the record
.param spacing=10e6 level=-13
* 60 ns of settling left 0.02 dB on the products of the beat read after it against a read four beats later
* (tt, 27 C, 40 MHz); the record prints how much the envelope still moves over the beat
.param settle=60n
.csparam stop={settle + 1/spacing}

* pins
VCC vcc 0 {vdd}
VVBC vbcsource 0 {vbc}
RVBC vbcsource vbc 1k
VTEST test 0 {vtest}
RITEST itest 0 1k
RVPD vpd 0 1meg
CVPD vpd 0 2p
XDUT rfin rfout vbc test vpd itest vcc 0 scoutpa
RLOAD rfout 0 50

* both tones behind one 50 ohm, switched on over 0.5 ns like the compression bench's first level
* each tone's open-circuit amplitude is sqrt(8*50 ohm*P)
BSOURCE src 0 V = ({sqrt(8*50*1e-3*pow(10,level/10))})*min(time/0.5n, 1)
+ *(sin(2*3.141592653589793*({2.45e9 - spacing/2})*time) + sin(2*3.141592653589793*({2.45e9 + spacing/2})*time))
RSOURCE src rfin 50

.control
save v(src) v(rfout) v(xdut.xcore.base)
* the compression bench's 5 ps step ceiling
tran 5p $&stop 0 5p
wrdata twotone.txt v(src) v(rfout) v(xdut.xcore.base)
.endc
.end
