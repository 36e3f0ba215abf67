.subckt pa_opamp INP INN OUT VCC GND

* bias
XMB PBIAS PBIAS VCC VCC sg13_hv_pmos w=20u l=2u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u ; copy of the tail
XRB PBIAS GND GND rppd w=0.5u l=36u b=3 ; 75k, about 8 uA at 1.5 V

* tail
XMT TAIL PBIAS VCC VCC sg13_hv_pmos w=20u l=2u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u ; stays saturated on 0.29 V at 1.4 V, -40 C, VBC 0.3 V

* input pair
* bodies go to the tail to avoid body effect, which would cost common-mode range
XM1 LEFT INP TAIL TAIL sg13_hv_pmos w=24u l=1u ng=2 as=6.36p ad=6.36p ps=37.06u pd=37.06u ; weak inversion for a low source-gate drop
XM2 RIGHT INN TAIL TAIL sg13_hv_pmos w=24u l=1u ng=2 as=6.36p ad=6.36p ps=37.06u pd=37.06u ; matches XM1

* diode loads
XM3 LEFT LEFT GND GND sg13_hv_nmos w=20u l=2u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u ; wide for low gate voltage, keeps the pair out of triode at VBC 0.1 V
XM4 RIGHT RIGHT GND GND sg13_hv_nmos w=20u l=2u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u ; matches XM3

* mirrors to the output
* the output swings close to both rails, so the pass gate can sit anywhere from 0.35 V to VCC - 0.55 V
XM5 UPPER RIGHT GND GND sg13_hv_nmos w=20u l=2u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u ; unity mirror of XM4
XM7 UPPER UPPER VCC VCC sg13_hv_pmos w=20u l=2u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u ; pmos mirror input
XM8 OUT UPPER VCC VCC sg13_hv_pmos w=20u l=2u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u ; unity mirror of XM7, long for output resistance
XM6 OUT LEFT GND GND sg13_hv_nmos w=20u l=2u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u ; unity mirror of XM3, long for output resistance

.ends pa_opamp
