.subckt pa_linearizer IREF BASE BIAS VCC GND

* reference split, a fixed share to the q3 diode
XR1 IREF X GND rppd w=2u l=1.2u
XRY IREF Y GND rppd w=1u l=16u

* q2, mirror reference of q1, 11 units so q1 runs near 7 ma from 0.75 ma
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
XR2 X B2 GND rppd w=1u l=5.5u
XCX X GND cap_cmim w=60u l=60u

* ballasts, r2 a2/a1 = 0.11 r2 for q1 and for the replica bank
XRB1 X BASE GND rppd w=2u l=1.0u
XRBT X BIAS GND rppd w=2u l=1.0u

* q3 diode, 10 ua per unit, biases q4 only
XQ3_1 Y B3 GND GND npn13G2 Nx=1
XQ3_2 Y B3 GND GND npn13G2 Nx=1
XQ3_3 Y B3 GND GND npn13G2 Nx=1
XQ3_4 Y B3 GND GND npn13G2 Nx=1
XR2Y Y B3 GND rppd w=0.5u l=115u
XC1 Y GND cap_cmim w=40u l=40u

* q4 rectifier, rule (1) sets r3 = r2y a3 / ((beta4 - 1) a4)
XQ4 D4 Y E4 GND npn13G2 Nx=1
XR3 E4 GND GND rppd w=2u l=2.6u
XC2 BASE E4 cap_cmim w=25u l=25u

* return mirror, 1:10 into x
XMD D4 D4 VCC VCC sg13_hv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=19.4u pd=19.4u
XMR01 X D4 VCC VCC sg13_hv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=19.4u pd=19.4u
XMR02 X D4 VCC VCC sg13_hv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=19.4u pd=19.4u
XMR03 X D4 VCC VCC sg13_hv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=19.4u pd=19.4u
XMR04 X D4 VCC VCC sg13_hv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=19.4u pd=19.4u
XMR05 X D4 VCC VCC sg13_hv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=19.4u pd=19.4u
XMR06 X D4 VCC VCC sg13_hv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=19.4u pd=19.4u
XMR07 X D4 VCC VCC sg13_hv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=19.4u pd=19.4u
XMR08 X D4 VCC VCC sg13_hv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=19.4u pd=19.4u
XMR09 X D4 VCC VCC sg13_hv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=19.4u pd=19.4u
XMR10 X D4 VCC VCC sg13_hv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=19.4u pd=19.4u

XCW1 X GND cparasitic c=30f
.ends pa_linearizer
