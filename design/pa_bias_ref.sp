.include pa_opamp.sp

* pass device, rref and output mirror, kept apart from the op-amp so that the
* loop testbench can open the loop between them
.subckt pa_ref_stage GATE FB IREF VCC GND

* pass device and rref
XMP FB GATE VCC VCC sg13_hv_pmos w=64u l=1u ng=4 as=14.56p ad=14.56p ps=81.82u pd=81.82u ; one tenth of XMO
XRREF FB GND GND rppd w=2u l=25.2u ; 3.33k, 75 uA at VBC 0.25 V

* output mirror
XMO IREF GATE VCC VCC sg13_hv_pmos w=640u l=1u ng=40 as=124p ad=124p ps=671.5u pd=671.5u ; saturated on 0.4 V at 1.4 V, -40 C, slow, pin at 1.0 V

* wire loads
XCG GATE GND cparasitic c=20f
XCF FB GND cparasitic c=10f
XCI IREF GND cparasitic c=50f

.ends pa_ref_stage

.subckt pa_bias_ref VBC IREF VCC GND

* pull-down turns the bias off with the pin open
XRPD VBC GND GND rppd w=0.5u l=48u b=3 ; 100k, 0.1% loss behind a 100 ohm source
XCV VBC GND cparasitic c=50f

XOP FB VBC GATE VCC GND pa_opamp
XST GATE FB IREF VCC GND pa_ref_stage

* start value of the pass gate, since the kit's psp103 has no newton step limiting and the loop,
* started from 0 V, swings its nodes by tens of volts for 300 iterations or more
.nodeset v(gate)=0.6

.ends pa_bias_ref
