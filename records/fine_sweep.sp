* scoutpa fine single-tone power sweep at 2.45 GHz, for the records
.include ../benches/nominal.inc
.include ../design/scoutpa.sp
.options method=gear reltol=5e-5 klu rshunt=1e12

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

* 2.45 GHz tone behind 50 ohm, available power from -24 to 8 dBm in 1 dB steps
* the bias settles slowest at low drive, so the levels below -4 dBm are held 7 ns and the rest 5 ns
VENV env 0 pwl(0 0 0.5n 0.03991 7n 0.03991 7.5n 0.04477 14n 0.04477 14.5n 0.05024 21n 0.05024 21.5n 0.05637
+ 28n 0.05637 28.5n 0.06325 35n 0.06325 35.5n 0.07096 42n 0.07096 42.5n 0.07962 49n 0.07962 49.5n 0.08934
+ 56n 0.08934 56.5n 0.1002 63n 0.1002 63.5n 0.1125 70n 0.1125 70.5n 0.1262 77n 0.1262 77.5n 0.1416 84n 0.1416
+ 84.5n 0.1589 91n 0.1589 91.5n 0.1783 98n 0.1783 98.5n 0.2 105n 0.2 105.5n 0.2244 112n 0.2244 112.5n 0.2518
+ 119n 0.2518 119.5n 0.2825 126n 0.2825 126.5n 0.317 133n 0.317 133.5n 0.3557 140n 0.3557 140.5n 0.3991
+ 145n 0.3991 145.5n 0.4477 150n 0.4477 150.5n 0.5024 155n 0.5024 155.5n 0.5637 160n 0.5637 160.5n 0.6325
+ 165n 0.6325 165.5n 0.7096 170n 0.7096 170.5n 0.7962 175n 0.7962 175.5n 0.8934 180n 0.8934 180.5n 1.002
+ 185n 1.002 185.5n 1.125 190n 1.125 190.5n 1.262 195n 1.262 195.5n 1.416 200n 1.416 200.5n 1.589 205n 1.589)
BSOURCE src 0 V = v(env)*sin(2*pi*2.45e9*time)
RSOURCE src rfin 50

.control
save v(env) v(src) v(rfout) v(xdut.xcore.base) i(vcc)
tran 8p 205n 0 16p
let icc = -i(vcc)
wrdata fine_sweep.txt v(env) v(src) v(rfout) v(xdut.xcore.base) icc
.endc
.end
