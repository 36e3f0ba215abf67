.subckt pa_linearizer IREF BASE BIAS VCC GND X Y B2 B3 E4 D4 RET

* reference split, a fixed share to the q3 diode
XR1 IREF X GND rppd w=2u l=1.2u ; 190 ohm, lifts the pin above x so that ry draws its share
XRY IREF Y GND rppd w=1u l=16u ; 4.2 kohm, about 44 ua to q3

* q2, mirror reference of q1, 12 units so q1 runs near 7.5 ma with the quiescent return
XQ2_01 X B2 GND GND npn13G2 Nx=1
XQ2_02 X B2 GND GND npn13G2 Nx=1
XQ2_03 X B2 GND GND npn13G2 Nx=1
XQ2_04 X B2 GND GND npn13G2 Nx=1
XQ2_05 X B2 GND GND npn13G2 Nx=1
XQ2_06 X B2 GND GND npn13G2 Nx=1
XQ2_07 X B2 GND GND npn13G2 Nx=1
XQ2_08 X B2 GND GND npn13G2 Nx=1
XQ2_09 X B2 GND GND npn13G2 Nx=1
XQ2_10 X B2 GND GND npn13G2 Nx=1
XQ2_11 X B2 GND GND npn13G2 Nx=1
XQ2_12 X B2 GND GND npn13G2 Nx=1
XR2 X B2 GND rppd w=2u l=5.5u ; 0.75 kohm, ib2 r2 near 0.8 mv
XCX X GND cap_cmim w=60u l=60u ; 5.4 pF, keeps rf off x

* ballasts, r2 a2/a1 = 0.12 r2 for q1 and for the replica bank
* halved with r2 so that the ballast drop of q1's rising base current stays below the rise of x at slow, 125 c
XRB1 X BASE GND rppd w=4u l=1.1u ; 89 ohm
XRBT X BIAS GND rppd w=4u l=1.1u ; equal to xrb1, the bank has q1 size

* q3 diode, 11 ua per unit, biases q4 only
XQ3_1 Y B3 GND GND npn13G2 Nx=1
XQ3_2 Y B3 GND GND npn13G2 Nx=1
XQ3_3 Y B3 GND GND npn13G2 Nx=1
XQ3_4 Y B3 GND GND npn13G2 Nx=1
XR2Y Y B3 GND rppd w=0.5u l=115u ; 58.5 kohm, q3's base lead in rule (1)
XC1 Y GND cap_cmim w=40u l=40u ; 2.4 pF, holds q4's base at rf ground

* q4 rectifier, rule (1) sets r3 = r2y a3 / ((beta4 - 1) a4)
XQ4 D4 Y E4 GND npn13G2 Nx=1 ; a quarter of q3, 11 ua quiescent
XR3 E4 GND GND rppd w=2u l=2.13u ; 310 ohm, rule (1) for beta4 of 756
XC2 BASE E4 cap_cmim w=25u l=25u ; 0.94 pF, 69 ohm against r3, so q4's emitter follows the base swing

* return mirror, 1:20 into x, 0.2 ma quiescent
* the return enters x through its own resistor, so that its current can be read on the extracted core
XRRET RET X GND rppd w=2u l=1.1u ; 178 ohm, 36 mv at the quiescent 0.2 ma
XMD D4 D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u ; shortest hv gate, so d4 settles in about 2 ns; w/l of 11, the least that leaves q4 0.47 V at 1.4 V and -40 C
XMR01 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u ; twenty copies of xmd
XMR02 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR03 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR04 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR05 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR06 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR07 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR08 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR09 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR10 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR11 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR12 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR13 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR14 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR15 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR16 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR17 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR18 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR19 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u
XMR20 RET D4 VCC VCC sg13_hv_pmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=8.4u pd=8.4u

.ends pa_linearizer
