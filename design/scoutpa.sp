.include coil.sp
.include pa_core.sp
.include pa_bias_ref.sp
.include pa_detector.sp

.subckt scoutpa RFIN RFOUT VBC TEST VPD ITEST VCC GND
XCORE RFIN OUT IREF TEST ITEST VCC GND pa_core
XBIASREF VBC IREF VCC GND pa_bias_ref
XDETECTOR OUT VPD VCC GND pa_detector

* output match, low pass from 50 ohm to 22 ohm at the collector
* the 2 pF at the collector shorts the harmonics; without it the collector rang near 3f0 and peaked at 4.7 V in saturation
XLCHOKE VCC OUT coil l=2n
XCOUT OUT GND cap_cmim w=36.5u l=36.5u
XCBLOCK OUT MATCH cap_cmim w=82u l=82u
XLSERIES MATCH RFOUT coil l=1.8n
XCSHUNT RFOUT GND cap_cmim w=29.4u l=29.4u

* supply decoupling
XCVCC VCC GND cap_cmim w=120u l=120u

XCW1 IREF GND cparasitic c=20f
.ends scoutpa
