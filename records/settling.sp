* scoutpa bias settling under a stepped 2.45 GHz tone, for the records
.include ../benches/nominal.inc
.include ../design/scoutpa.sp
.options method=trap reltol=5e-5 klu rshunt=1e12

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

* available power from -24 to 4 dBm in 1 dB steps, each held 14 ns, twice the compression bench's longest level
VENV env 0 pwl(0 0 0.5n 0.03991 14n 0.03991 14.5n 0.04477 28n 0.04477 28.5n 0.05024 42n 0.05024 42.5n 0.05637
+ 56n 0.05637 56.5n 0.06325 70n 0.06325 70.5n 0.07096 84n 0.07096 84.5n 0.07962 98n 0.07962 98.5n 0.08934
+ 112n 0.08934 112.5n 0.1002 126n 0.1002 126.5n 0.1125 140n 0.1125 140.5n 0.1262 154n 0.1262 154.5n 0.1416
+ 168n 0.1416 168.5n 0.1589 182n 0.1589 182.5n 0.1783 196n 0.1783 196.5n 0.2 210n 0.2 210.5n 0.2244
+ 224n 0.2244 224.5n 0.2518 238n 0.2518 238.5n 0.2825 252n 0.2825 252.5n 0.317 266n 0.317 266.5n 0.3557
+ 280n 0.3557 280.5n 0.3991 294n 0.3991 294.5n 0.4477 308n 0.4477 308.5n 0.5024 322n 0.5024 322.5n 0.5637
+ 336n 0.5637 336.5n 0.6325 350n 0.6325 350.5n 0.7096 364n 0.7096 364.5n 0.7962 378n 0.7962 378.5n 0.8934
+ 392n 0.8934 392.5n 1.002 406n 1.002)
BSOURCE src 0 V = v(env)*sin(2*pi*2.45e9*time)
RSOURCE src rfin 50

.control
save v(env) v(src) v(rfout) v(xdut.xcore.base) v(xdut.xcore.x) v(xdut.xcore.d4) v(xdut.xcore.y) i(vcc)
tran 5p 406n 0 5p
let icc = -i(vcc)
wrdata settling.txt v(env) v(src) v(rfout) v(xdut.xcore.base) v(xdut.xcore.x) v(xdut.xcore.d4) v(xdut.xcore.y) icc
.endc
.end
