* scoutpa small-signal s-parameters, 0.1 to 10 GHz
.include nominal.inc
.include ../design/scoutpa.sp
.options method=gear reltol=1e-4 rshunt=1e12

* supplies and pins
VCC vcc 0 {vdd}
VVBC vbcsource 0 {vbc}
RVBC vbcsource vbc 1k
VTEST test 0 {vtest}
RITEST itest 0 1k
RVPD vpd 0 1meg
CVPD vpd 0 2p

XDUT rfin rfout vbc test vpd itest vcc 0 scoutpa

* 50 ohm ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
sp dec 40 0.1G 10G
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
let delta = s11*s22 - s12*s21
let rollett = (1 - mag(s11)^2 - mag(s22)^2 + mag(delta)^2)/(2*mag(s12*s21))
let mu = (1 - mag(s11)^2)/(mag(s22 - delta*conj(s11)) + mag(s12*s21))
let s21db = db(s21)
let s11db = db(s11)
let s22db = db(s22)
meas sp s21_db find s21db at=2.45e9
meas sp s11_db find s11db at=2.45e9
meas sp s22_db find s22db at=2.45e9
meas sp k_min min rollett
meas sp mu_min min mu
meas sp s21_peak_db max s21db
.endc
.end
