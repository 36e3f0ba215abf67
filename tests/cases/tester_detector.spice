* The cells of bench detector
* pa_detector
.subckt pa_detector SENSE VPD VCC GND
.ends pa_detector
