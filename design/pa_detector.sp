.subckt pa_detector SENSE VPD VCC GND

* bias divider with its compensating diode
XRA VCC TAP GND rppd w=0.5u l=30.8u ; 16k, block draws 38 to 61 uA over the corners, stiff enough to hold the slope
XQDC GND TAP TAP GND npn13G2 Nx=2 ; twice the area of XQD, trims the ptat part of the quiescent level against the rectified part

* sense path
XCS SENSE ANODE cap_cmim w=4.8u l=4.8u ; 35 fF, below 0.8% of the output power at every level
XR1 TAP ANODE GND rppd w=0.5u l=15.4u ; 8k, keeps the rf loss of the sense path below 1% of the output power

* detecting diode and load
XQD VPD ANODE ANODE GND npn13G2 Nx=1 ; base-collector junction, emitter shorted to the base
XRL VPD GND GND rppd w=0.5u l=7.7u ; 4k, about 9 ns of settling into the 2 pF pin load
XCF VPD GND cap_cmim w=8.2u l=8.2u ; 0.1 pF, keeps the ripple off the pin route

* route to the pin
XCW VPD GND cparasitic c=50f

.ends pa_detector
