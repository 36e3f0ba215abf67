* scoutpa compression at 2.45 GHz, with a plain diode mirror beside it
.include nominal.inc
.include ../design/scoutpa.sp
.include resistors.inc
* reltol 5e-5: at 1e-4 the plain-mirror copy stopped with a time step too small at tt, 125 C
* trap, since gear took 40% more time points at the same tolerance and read the small-signal gain 0.09 dB low
* pivrel 1e-2: at the default, KLU found the matrix singular during gmin stepping and lost the operating point at slow, 27 C
.options method=trap reltol=5e-5 klu rshunt=1e12 pivrel=1e-2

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

* stepped 2.45 GHz tone behind 50 ohm, available power from -24 to 4 dBm
* the levels of the expansion are held longest and spaced 2 dB, because the bias of q4 still settles there:
* the return's gate d4 within about 2 ns, and y behind q3's 58.5 kohm base lead more slowly
VENV env 0 pwl(0 0 0.5n 0.03991 5n 0.03991 5.5n 0.1125 11n 0.1125 11.5n 0.1783 17n 0.1783 17.5n 0.2377
+ 24n 0.2377 24.5n 0.2992 31n 0.2992 31.5n 0.3767 37.5n 0.3767 38n 0.4743 43n 0.4743 43.5n 0.5637 48n 0.5637
+ 48.5n 0.6699 53n 0.6699 53.5n 0.7962 58n 0.7962 58.5n 1.002 63n 1.002)
BSOURCE src 0 V = v(env)*sin(2*pi*2.45e9*time)
RSOURCE src rfin 50

* the same cascode and match on a plain diode mirror, with pa_linearizer's r1, r2, cx and ballast
* it stays a schematic, since the drawn core holds the linearizer
.subckt plain_mirror IREF BASE VCC GND
XR1 IREF X GND rppd w=2u l=1.2u
XQ2_01 X B2 GND GND npn13G2 Nx=1 ; ten units, nearest to scoutpa's quiescent current, which it misses by 1.5 to 10% low without the return
XQ2_02 X B2 GND GND npn13G2 Nx=1
XQ2_03 X B2 GND GND npn13G2 Nx=1
XQ2_04 X B2 GND GND npn13G2 Nx=1
XQ2_05 X B2 GND GND npn13G2 Nx=1
XQ2_06 X B2 GND GND npn13G2 Nx=1
XQ2_07 X B2 GND GND npn13G2 Nx=1
XQ2_08 X B2 GND GND npn13G2 Nx=1
XQ2_09 X B2 GND GND npn13G2 Nx=1
XQ2_10 X B2 GND GND npn13G2 Nx=1
XR2 X B2 GND rppd w=2u l=5.5u
XCX X GND cap_cmim w=60u l=60u
XRB1 X BASE GND rppd w=4u l=1.1u
.ends plain_mirror

VCCPLAIN vccplain 0 {vdd}
XCASCODEPLAIN rfinplain baseplain outplain vccplain 0 midplain cbbplain pa_cascode
* the schematic's wire loads, which the drawn core carries as extracted capacitance
XCWPLAIN1 midplain 0 cparasitic c=60f
XCWPLAIN2 baseplain 0 cparasitic c=60f
XCWPLAIN3 outplain 0 cparasitic c=30f
XMIRRORPLAIN irefplain baseplain vccplain 0 plain_mirror
VVBCPLAIN vbcsourceplain 0 {vbc}
RVBCPLAIN vbcsourceplain vbcplain 1k
XBIASPLAIN vbcplain irefplain vccplain 0 pa_bias_ref
XMATCHPLAIN outplain rfoutplain vccplain 0 pa_match
XCVCCPLAIN vccplain 0 cap_cmim w=120u l=120u
RLOADPLAIN rfoutplain 0 50
RSOURCEPLAIN src rfinplain 50

.control
save v(env) v(src) v(rfout) v(rfoutplain) v(xdut.xcore.base) v(baseplain) v(xdut.out) v(xdut.xcore.mid) v(xdut.xcore.cbb) v(xdut.iref) v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.xcore.b2) v(xdut.xcore.bias) v(xdut.xcore.ret) i(vcc) i(vccplain) v(r1copy) v(r2copy) v(rbcopy) v(rycopy) v(balcopy)
* a 5 ps step ceiling, since longer steps read the gain at strong drive 0.2 dB high and were rejected twice as often
tran 5p 63n 0 5p

* currents from the drops across the core's resistors
let r1 = v(r1copy)[0]/0.5m
let r2 = v(r2copy)[0]/20u
let rb = v(rbcopy)[0]/0.2m
let ry = v(rycopy)[0]/40u
let rbal = v(balcopy)[0]/0.2m
let iret = (v(xdut.xcore.ret) - v(xdut.xcore.x))/rb
let iy = (v(xdut.iref) - v(xdut.xcore.y))/ry
let i2 = (v(xdut.iref) - v(xdut.xcore.x))/r1 + iret - (v(xdut.xcore.x) - v(xdut.xcore.b2))/r2 - (v(xdut.xcore.x) - v(xdut.xcore.base))/rbal - (v(xdut.xcore.x) - v(xdut.xcore.bias))/rbal
let icc = -i(vcc)
let iccplain = -i(vccplain)
wrdata compression.txt v(env) v(src) v(rfout) v(rfoutplain) v(xdut.xcore.base) v(baseplain) v(xdut.out) v(xdut.xcore.mid) v(xdut.xcore.cbb) v(xdut.iref) v(xdut.xcore.y) icc iccplain i2 iy iret
.endc
.end
